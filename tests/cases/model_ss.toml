# ==============================================================================
# model_ss.toml  Loop model parameters at the slow corner
# ==============================================================================

corner = "ss"

# Duty at ck after the whole clock path against DAC code, 50 % at the pad,
# from blocks.clock.run(env, 50) at ss (schematic) in the environment of a
# signoff sim run at ss: the receiver sweep plus the path's own duty change,
# which the whole path gave as -1.49 % at code 40 and 4.42 % at code 88.
[dac]
codes    = [0,      1,      16,     32,     40,     48,     63,     64,     80,     88,     96,     111,    112,    125,    126,    127]
duty_pct = [31.144, 31.408, 35.240, 39.357, 41.432, 44.559, 50.329, 50.713, 56.836, 60.039, 62.315, 66.599, 66.826, 70.795, 71.097, 71.413]

# Clock receiver at extreme input duty, from
# python3 benches/receiver_extremes.py --corner ss (schematic). The shift is
# the output duty at code 64 less its value at 50 % input; it falls 0.065 %
# per % of input between 40 and 60 %. The clock is lost first, at code 127
# with 10 % input and at codes 0 and 127 with 90 %. Correction fails at 5 %,
# where code 64 gives 54.3 % and codes 32 and 96 pass no clock, and at 95 %,
# where code 64 gives 43.2 %. Each code passes a clock over the input range
# listed. With no clock the output rests low at codes 0 and 32 and high at 96
# and 127.
[receiver]
extremes            = "measured"
input_pct           = [5,     10,    15,    20,    30,    40,    50,  60,     70,     80,    85,     90,     95]
shift_pct           = [5.108, 3.477, 2.853, 2.287, 1.291, 0.608, 0.0, -0.692, -1.619, -2.79, -3.188, -3.688, -6.055]
codes               = [0,  32, 64, 96, 127]
clock_low_pct       = [10, 10, 5,  10, 15]
clock_high_pct      = [85, 90, 95, 90, 85]
lost_high_above     = 64
first_loss_low_pct  = 10
first_loss_high_pct = 90
correction_low_pct  = 5
correction_high_pct = 95

# One deskew line into its slicer clock buffer, codes stepped, from the same
# run. The duty shift is the ck duty change from code 64.
[deskew]
delay_min_ps   = 3092.3
delay_max_ps   = 4868.4
codes          = [0,      16,     32,     48,     64,     80,     96,     112,    127]
delay_ps       = [3092.3, 3319.5, 3546.2, 3771.8, 3997.7, 4221.9, 4445.6, 4666.3, 4868.4]
duty_shift_pct = [0.339,  0.441,  0.394,  0.429,  0.000,  0.382,  0.223,  0.394,  0.548]

# Whole path at mid-codes, the line run and the duty sampler run of the same
# run. Insertion is pad to track_ck less two lines at code 64. Jitter is the
# 2 ps rms random jitter of the timing budget, because ngspice adds no noise.
[path]
insertion_ps    = 891.1
sampler_bias_ps = -0.04
track_jitter_ps = 2.0
lane_offset_ps  = 19.3
ck_skew_ps      = 1.56
path_delay_ps   = 8906

# Peak-distortion eye of the pulse run at ss (model, from blocks/pulse.py and
# model.peak_distortion.worst_eye on the schematic).
[eye]
width_ui  = 0.8979
height_mv = 1697.1
early_ps  = 224.5
late_ps   = 224.5

# Eye width as in [eye]. Skews are a bench stimulus.
[lanes]
eye_width_ui = 0.8979
skew_ps      = 100
seed         = 1

# Receiver alone and one line with its buffer at code 64, at the corner's supply
# plus and minus 5 % and at -40 and 125 C, from the same run. The receiver's
# duty change is taken times the path's gain of 1.47 between codes 40 and 88.
[environment]
delay_supply_ps_per_ns_pct  = 15.69
delay_temperature_ppm_per_c = -102.6
duty_supply_pct_per_pct     = -0.0813
duty_temperature_pct_per_c  = -0.01374
