# ==============================================================================
# model_tt.toml  Loop model parameters at the typical corner
# ==============================================================================

corner = "tt"

# Duty at ck after the whole clock path against DAC code, 50 % at the pad,
# from blocks.clock.run(env, 50) at tt (schematic) in the environment of a
# signoff sim run at tt: the receiver sweep plus the path's own duty change,
# which the whole path gave as 1.56 % at code 40 and 1.42 % at code 88.
[dac]
codes    = [0,      1,      16,     32,     40,     48,     63,     64,     80,     88,     96,     111,    112,    125,    126,    127]
duty_pct = [36.567, 36.836, 40.250, 43.888, 45.754, 47.680, 51.182, 51.366, 55.155, 57.211, 59.190, 63.064, 63.283, 66.632, 66.907, 67.145]

# Clock receiver at extreme input duty, from
# python3 benches/receiver_extremes.py --corner tt (schematic). The shift is
# the output duty at code 64 less its value at 50 % input; it rises 0.0134 %
# per % of input between 40 and 60 %, and code 64 stays within 47.9 to
# 50.1 % from 5 to 95 %, so correction never fails inside that range. The
# clock is lost first at the end codes: code 127 with 10 % input and code 0
# with 90 %. Each code passes a clock over the input range listed. With no
# clock the output rests low at code 0 and high at code 127.
[receiver]
extremes            = "measured"
input_pct           = [5,      10,     15,     20,     30,     40,     50,  60,    70,     80,     85,     90,    95]
shift_pct           = [-1.861, -1.927, -0.835, -0.378, -0.123, -0.181, 0.0, 0.087, -0.189, -0.602, -0.336, 0.057, -1.982]
codes               = [0,  32, 64, 96, 127]
clock_low_pct       = [10, 5,  5,  5,  15]
clock_high_pct      = [85, 95, 95, 95, 90]
lost_high_above     = 64
first_loss_low_pct  = 10
first_loss_high_pct = 90
correction_low_pct  = 0
correction_high_pct = 100

# One deskew line into its slicer clock buffer, codes stepped, from the same
# run. The duty shift is the ck duty change from code 64.
[deskew]
delay_min_ps   = 2291.4
delay_max_ps   = 3598.9
codes          = [0,      16,     32,     48,     64,     80,     96,     112,    127]
delay_ps       = [2291.4, 2454.1, 2620.4, 2786.3, 2950.7, 3117.1, 3281.7, 3445.1, 3598.9]
duty_shift_pct = [-0.221, 0.174,  0.081,  -0.082, 0.000,  -0.348, -0.222, -0.225, 0.016]

# Whole path at mid-codes, the line run and the duty sampler run of the same
# run. Insertion is pad to track_ck less two lines at code 64. Jitter is the
# 2 ps rms random jitter of the timing budget, because ngspice adds no noise.
[path]
insertion_ps    = 695.3
sampler_bias_ps = 0.58
track_jitter_ps = 2.0
lane_offset_ps  = 15.7
ck_skew_ps      = 2.19
path_delay_ps   = 6612

# Peak-distortion eye of the pulse run at tt (model, from blocks/pulse.py and
# model.peak_distortion.worst_eye on the schematic).
[eye]
width_ui  = 0.9471
height_mv = 1796.0
early_ps  = 236.8
late_ps   = 236.8

# Eye width as in [eye]. Skews are a bench stimulus.
[lanes]
eye_width_ui = 0.9471
skew_ps      = 100
seed         = 1

# Receiver alone and one line with its buffer at code 64, at the corner's supply
# plus and minus 5 % and at -40 and 125 C, from the same run. The receiver's
# duty change is taken times the path's gain of 0.99 between codes 40 and 88.
[environment]
delay_supply_ps_per_ns_pct  = 15.61
delay_temperature_ppm_per_c = 42.9
duty_supply_pct_per_pct     = -0.0637
duty_temperature_pct_per_c  = -0.01080
