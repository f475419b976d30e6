# ==============================================================================
# model_ff.toml  Loop model parameters at the fast corner
# ==============================================================================

corner = "ff"

# Duty at the clock receiver output against DAC code, 50 % at the pad, from
# signoff sim signoff/lane.toml dcc --corner ff --at duty_in_pct=50 (schematic).
# The model takes it as the duty at ck; the path after the receiver adds none.
[dac]
codes    = [0,       1,       63,      64,      111,     112,     125,     126,     127]
duty_pct = [36.7123, 36.8932, 49.8785, 50.0842, 60.6512, 60.7658, 63.8123, 64.1115, 64.3861]

# Clock receiver at extreme input duty, from
# python3 benches/receiver_extremes.py --corner ff (schematic). The shift is
# the output duty at code 64 less its value at 50 % input; it rises 0.090 %
# per % of input between 40 and 60 % and reaches -10 % at 5 % input. Some
# code stays inside 47 to 53 % at every input from 5 to 95 %, so correction
# never fails inside that range. The clock is lost first, at code 127 with
# 5 % input and at code 0 with 95 %. Each code passes a clock over the input
# range listed. With no clock the output rests low at code 0 and high at 127.
[receiver]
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

# Delay at codes 0 and 127, datasheet section 4 (schematic, ff)
[deskew]
delay_min_ps = 1762
delay_max_ps = 2779

# Insertion outside the two lines: the 6.3 ns path at tt (design review, L1)
# less two lines at code 64. Bias is the duty sampler capture gap (datasheet
# section 4, ff). Jitter is the 2 ps rms of the timing budget.
[path]
insertion_ps    = 308
sampler_bias_ps = 0.30
track_jitter_ps = 2.0

# Eye width from the transistor lane at ff (datasheet section 4). Skews are a
# bench stimulus.
[lanes]
eye_width_ui = 0.972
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
