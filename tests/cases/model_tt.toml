# ==============================================================================
# model_tt.toml  Loop model parameters at the typical corner
# ==============================================================================

corner = "tt"

# Duty at the clock receiver output against DAC code, 50 % at the pad, from
# signoff sim signoff/lane.toml dcc --corner tt --at duty_in_pct=50 (schematic).
# The model takes it as the duty at ck; the path after the receiver adds none.
[dac]
codes    = [0,       1,       63,      64,      111,     112,     125,     126,     127]
duty_pct = [35.1092, 35.3252, 49.8150, 49.9667, 61.6392, 61.8873, 65.2493, 65.5359, 65.8006]

# Clock receiver at extreme input duty, from
# python3 benches/receiver_extremes.py --corner tt (schematic). The shift is
# the output duty at code 64 less its value at 50 % input; it rises 0.0134 %
# per % of input between 40 and 60 %, and code 64 stays within 47.9 to
# 50.1 % from 5 to 95 %, so correction never fails inside that range. The
# clock is lost first at the end codes: code 127 with 10 % input and code 0
# with 90 %. Each code passes a clock over the input range listed. With no
# clock the output rests low at code 0 and high at code 127.
[receiver]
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

# Delay at codes 0 and 127, datasheet section 4 (schematic, tt)
[deskew]
delay_min_ps = 2287
delay_max_ps = 3602

# Insertion outside the two lines: the 6.3 ns path at tt (design review, L1)
# less two lines at code 64. Bias is the duty sampler capture gap (datasheet
# section 4, tt). Jitter is the 2 ps rms of the timing budget.
[path]
insertion_ps    = 400
sampler_bias_ps = 0.58
track_jitter_ps = 2.0

# Eye width from the transistor lane at tt (datasheet section 4). Skews are a
# bench stimulus.
[lanes]
eye_width_ui = 0.967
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
