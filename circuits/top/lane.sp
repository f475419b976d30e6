* ==============================================================================
* lane.sp  One data lane with the clock lane and receive clock path
* ==============================================================================

* ------------------------------------------------------------------------------
* Everything but the transmit data lane
* ------------------------------------------------------------------------------

.subckt lane_core ckq1g ckq1gb ckq500 ckq500b ckq250 ckq250b
+ tx_clock_pad rx_data_pad rx_clock_pad rst clk_sample
+ dcc6 dcc5 dcc4 dcc3 dcc2 dcc1 dcc0
+ common6 common5 common4 common3 common2 common1 common0
+ lane5 lane4 lane3 lane2 lane1 lane0 trim3 trim2 trim1 trim0
+ track5 track4 track3 track2 track1 track0 quad5 quad4 quad3 quad2 quad1 quad0
+ qe3 qe2 qe1 qe0 qo3 qo2 qo1 qo0 word_clock dcc_sample track_sample quad_sample
+ vdd_tx_clock vdd_rx_data vdd_clock vdd_track vdd_lanes vss

* transmit clock lane, phases Q, word 0x55
xtx_clock vss vdd_tx_clock vss vdd_tx_clock vss vdd_tx_clock vss vdd_tx_clock
+ ckq1g ckq1gb ckq500 ckq500b ckq250 ckq250b tx_clock_pad vdd_tx_clock vss tx_lane

* receive data lane
xrx_data rx_data_pad ck ckb rst vref qe3 qe2 qe1 qe0 qo3 qo2 qo1 qo0 word_clock
+ vdd_rx_data vss rx_lane

* receive clock path
xclock rx_clock_pad dcc6 dcc5 dcc4 dcc3 dcc2 dcc1 dcc0
+ common6 common5 common4 common3 common2 common1 common0
+ lane5 lane4 lane3 lane2 lane1 lane0 trim3 trim2 trim1 trim0
+ ck ckb second_tap track_tap vdd_lanes vdd_clock vss clock_path

* The track copy's trim stays at code 8, because the track sampler takes only
* the rising edge of track_ck.
xtrack_copy track_tap track5 track4 track3 track2 track1 track0 vdd_clock vss vss vss
+ track_ck track_ckb vdd_clock vss track_copy

* lane at tap 15, first stage only
xsecond second_tap second_in vdd_lanes vss deskew_line_input
cw_second_in second_in vss 3f

* The quadrature copy is a second track copy whose line the logic sets 24
* codes from the track copy's, so that its sampler reads the forwarded clock
* well inside a half period and tells which edge the track sampler crosses.
xquad_copy track_tap quad5 quad4 quad3 quad2 quad1 quad0 vdd_clock vss vss vss
+ quad_ck quad_ckb vdd_clock vss track_copy

* track and quadrature samplers on the clock pad
xtrack rx_clock_pad vref track_ck track_q track_qb vdd_track vss rx_slicer
cw_track_q   track_q   vss 4f
cw_track_qb  track_qb  vss 2f
cw_track_ckb track_ckb vss 12f
xquad rx_clock_pad vref quad_ck quad_q quad_qb vdd_track vss rx_slicer
cw_quad_q    quad_q    vss 4f
cw_quad_qb   quad_qb   vss 2f
cw_quad_ckb  quad_ckb  vss 12f

* duty samplers
xsample_dcc   ck      vref clk_sample dcc_sample   vdd_track vss duty_sampler
xsample_track track_q vref clk_sample track_sample vdd_track vss duty_sampler
xsample_quad  quad_q  vref clk_sample quad_sample  vdd_track vss duty_sampler
cw_dcc_sample   dcc_sample   vss 5f
cw_track_sample track_sample vss 5f
cw_quad_sample  quad_sample  vss 5f

.ends lane_core

* ------------------------------------------------------------------------------
* Whole lane
* ------------------------------------------------------------------------------

.subckt lane d7 d6 d5 d4 d3 d2 d1 d0
+ ck1g ck1gb ck500 ck500b ck250 ck250b
+ ckq1g ckq1gb ckq500 ckq500b ckq250 ckq250b
+ tx_data_pad tx_clock_pad rx_data_pad rx_clock_pad rst clk_sample
+ dcc6 dcc5 dcc4 dcc3 dcc2 dcc1 dcc0
+ common6 common5 common4 common3 common2 common1 common0
+ lane5 lane4 lane3 lane2 lane1 lane0 trim3 trim2 trim1 trim0
+ track5 track4 track3 track2 track1 track0 quad5 quad4 quad3 quad2 quad1 quad0
+ qe3 qe2 qe1 qe0 qo3 qo2 qo1 qo0 word_clock dcc_sample track_sample quad_sample
+ vdd_tx_data vdd_tx_clock vdd_rx_data vdd_clock vdd_track vdd_lanes vss

* transmit data lane, phases I
xtx_data d7 d6 d5 d4 d3 d2 d1 d0 ck1g ck1gb ck500 ck500b ck250 ck250b
+ tx_data_pad vdd_tx_data vss tx_lane

xcore ckq1g ckq1gb ckq500 ckq500b ckq250 ckq250b
+ tx_clock_pad rx_data_pad rx_clock_pad rst clk_sample
+ dcc6 dcc5 dcc4 dcc3 dcc2 dcc1 dcc0
+ common6 common5 common4 common3 common2 common1 common0
+ lane5 lane4 lane3 lane2 lane1 lane0 trim3 trim2 trim1 trim0
+ track5 track4 track3 track2 track1 track0 quad5 quad4 quad3 quad2 quad1 quad0
+ qe3 qe2 qe1 qe0 qo3 qo2 qo1 qo0 word_clock dcc_sample track_sample quad_sample
+ vdd_tx_clock vdd_rx_data vdd_clock vdd_track vdd_lanes vss lane_core

.ends lane
