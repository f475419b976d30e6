# ==============================================================================
# model_ff.toml  Loop model parameters at the fast corner
# ==============================================================================

corner = "ff"

# Duty at ck after the whole clock path against DAC code, 50 % at the pad,
# from blocks.clock.run(env, 50) at ff (schematic) in the environment of a
# signoff sim run at ff: the receiver sweep plus the path's own duty change,
# which the whole path gave as -0.12 % at code 40 and 0.02 % at code 88.
[dac]
codes    = [0,      1,      16,     32,     40,     48,     63,     64,     80,     88,     96,     111,    112,    125,    126,    127]
duty_pct = [36.485, 36.714, 39.710, 43.159, 44.809, 46.509, 49.909, 49.872, 53.536, 55.276, 57.111, 60.515, 60.732, 63.833, 64.027, 64.360]

# Clock receiver at extreme input duty, from
# python3 benches/receiver_extremes.py --corner ff (schematic). The shift is
# the output duty at code 64 less its value at 50 % input; it rises 0.090 %
# per % of input between 40 and 60 % and reaches -10 % at 5 % input. Some
# code stays inside 47 to 53 % at every input from 5 to 95 %, so correction
# never fails inside that range. The clock is lost first, at code 127 with
# 5 % input and at code 0 with 95 %. Each code passes a clock over the input
# range listed. With no clock the output rests low at code 0 and high at 127.
[receiver]
extremes            = "measured"
input_pct           = [5,       10,     15,     20,     30,     40,     50,  60,    70,    80,    85,    90,    95]
shift_pct           = [-10.046, -7.829, -5.352, -3.559, -2.043, -1.035, 0.0, 0.766, 1.501, 2.152, 3.422, 5.061, 4.95]
codes               = [0,  32, 64, 96, 127]
clock_low_pct       = [5,  5,  5,  5,  10]
clock_high_pct      = [90, 95, 95, 95, 95]
lost_high_above     = 64
first_loss_low_pct  = 5
first_loss_high_pct = 95
correction_low_pct  = 0
correction_high_pct = 100

# One deskew line into its slicer clock buffer, codes stepped, from the same
# run. The duty shift is the ck duty change from code 64.
[deskew]
delay_min_ps   = 1765.9
delay_max_ps   = 2787.8
codes          = [0,      16,     32,     48,     64,     80,     96,     112,    127]
delay_ps       = [1765.9, 1903.8, 2030.8, 2156.5, 2285.1, 2412.3, 2541.2, 2668.7, 2787.8]
duty_shift_pct = [-0.254, -1.172, -0.555, -0.037, 0.000,  -0.419, -0.588, -0.299, -0.242]

# Whole path at mid-codes, the line run and the duty sampler run of the same
# run. Insertion is pad to track_ck less two lines at code 64. Jitter is the
# 2 ps rms random jitter of the timing budget, because ngspice adds no noise.
[path]
insertion_ps    = 532.1
sampler_bias_ps = -0.30
track_jitter_ps = 2.0
lane_offset_ps  = 14.7
ck_skew_ps      = 1.08
path_delay_ps   = 5117

# Peak-distortion eye of the pulse run at ff (model, from blocks/pulse.py and
# model.peak_distortion.worst_eye on the schematic).
[eye]
width_ui  = 0.9637
height_mv = 1888.5
early_ps  = 240.9
late_ps   = 240.9

# Eye width as in [eye]. Skews are a bench stimulus.
[lanes]
eye_width_ui = 0.9637
skew_ps      = 100
seed         = 1

# Receiver alone and one line with its buffer at code 64, at the corner's supply
# plus and minus 5 % and at -40 and 125 C, from the same run. The receiver's
# duty change is taken times the path's gain of 1.01 between codes 40 and 88.
[environment]
delay_supply_ps_per_ns_pct  = 14.08
delay_temperature_ppm_per_c = 139.3
duty_supply_pct_per_pct     = 0.0160
duty_temperature_pct_per_c  = -0.00524
