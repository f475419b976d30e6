# ==============================================================================
# model_ss.toml  Loop model parameters at the slow corner
# ==============================================================================

corner = "ss"

# Duty at the clock receiver output against DAC code, 50 % at the pad, from
# signoff sim signoff/lane.toml dcc --corner ss --at duty_in_pct=50 (schematic).
# The model takes it as the duty at ck; the path after the receiver adds none.
[dac]
codes    = [0,       1,       63,      64,      111,     112,     125,     126,     127]
duty_pct = [32.6728, 32.8971, 48.9220, 49.2255, 62.2456, 62.4878, 66.3982, 66.7010, 67.0348]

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

# Delay at codes 0 and 127, datasheet section 4 (schematic, ss)
[deskew]
delay_min_ps = 3100
delay_max_ps = 4881

# Insertion outside the two lines: the 9 ns path at ss (design review, L1)
# less two lines at code 64. Bias is the duty sampler capture gap (datasheet
# section 4, ss). Jitter is the 2 ps rms of the timing budget.
[path]
insertion_ps    = 1006
sampler_bias_ps = 0.04
track_jitter_ps = 2.0

# Eye width from the transistor lane at ss (datasheet section 4). Skews are a
# bench stimulus.
[lanes]
eye_width_ui = 0.922
skew_ps      = 100
seed         = 1

# About 20 ps per ns of path per 1 % of supply (architecture, section 4) and
# 10 % of delay from -40 to 125 C (design review, R2). No block run gives the
# duty's supply or temperature change yet.
[environment]
delay_supply_ps_per_ns_pct  = 20.0
delay_temperature_ppm_per_c = 606
duty_supply_pct_per_pct     = 0.0
duty_temperature_pct_per_c  = 0.0
