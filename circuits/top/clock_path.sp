* ==============================================================================
* clock_path.sp  Shared receive clock path, track copy and second lane
* ==============================================================================

* ------------------------------------------------------------------------------
* Path to the sampled lane
* ------------------------------------------------------------------------------

* The track copy and the lane at tap 15 hang on second_tap and track_tap. A
* deck that reads them builds them whole with track_copy and second_lane
* below, and any other deck loads each tap with the first stage of a lane
* line only. That stage is the whole line's input, so the spine and ck see
* the same load either way, and a deck placed after this instance keeps the
* mismatch draws of the path.
.subckt clock_path pad dcc6 dcc5 dcc4 dcc3 dcc2 dcc1 dcc0
+ common6 common5 common4 common3 common2 common1 common0
+ lane5 lane4 lane3 lane2 lane1 lane0 trim3 trim2 trim1 trim0
+ ck ckb second_tap track_tap vdd_lanes vdd vss

* clock receiver and common line
xreceiver pad dcc6 dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 received vdd vss clock_receiver
cw_received received vss 4f
xcommon received common6 common5 common4 common3 common2 common1 common0 common_out vdd vss common_line
cw_common_out common_out vss 3f

* spine driver
xspine common_out spine0 vdd vss spine_driver

* spine, 800 um of met3 at 1 um, 16 taps 50 um apart
* The track tap sits at the clock lane, next to the spine driver. This lane
* sits at the far end, which sees the most wire.
rw_spine1  spine0  spine1  2.35
rw_spine2  spine1  spine2  2.35
rw_spine3  spine2  spine3  2.35
rw_spine4  spine3  spine4  2.35
rw_spine5  spine4  spine5  2.35
rw_spine6  spine5  spine6  2.35
rw_spine7  spine6  spine7  2.35
rw_spine8  spine7  spine8  2.35
rw_spine9  spine8  spine9  2.35
rw_spine10 spine9  spine10 2.35
rw_spine11 spine10 spine11 2.35
rw_spine12 spine11 spine12 2.35
rw_spine13 spine12 spine13 2.35
rw_spine14 spine13 spine14 2.35
rw_spine15 spine14 second_tap 2.35
rw_spine16 second_tap spine16 2.35
cw_spine0  spine0  vss 5f
cw_spine1  spine1  vss 10f
cw_spine2  spine2  vss 10f
cw_spine3  spine3  vss 10f
cw_spine4  spine4  vss 10f
cw_spine5  spine5  vss 10f
cw_spine6  spine6  vss 10f
cw_spine7  spine7  vss 10f
cw_spine8  spine8  vss 10f
cw_spine9  spine9  vss 10f
cw_spine10 spine10 vss 10f
cw_spine11 spine11 vss 10f
cw_spine12 spine12 vss 10f
cw_spine13 spine13 vss 10f
cw_spine14 spine14 vss 10f
cw_spine15 second_tap vss 10f
cw_spine16 spine16 vss 5f

* other lanes
* Each of the other lanes loads the spine with the first stage of its own
* deskew line, except the lane at tap 15, which is brought out. Their supply
* is brought out so that their current is not charged to this lane.
xother1  spine1  other1  vdd_lanes vss deskew_line_input
xother2  spine2  other2  vdd_lanes vss deskew_line_input
xother3  spine3  other3  vdd_lanes vss deskew_line_input
xother4  spine4  other4  vdd_lanes vss deskew_line_input
xother5  spine5  other5  vdd_lanes vss deskew_line_input
xother6  spine6  other6  vdd_lanes vss deskew_line_input
xother7  spine7  other7  vdd_lanes vss deskew_line_input
xother8  spine8  other8  vdd_lanes vss deskew_line_input
xother9  spine9  other9  vdd_lanes vss deskew_line_input
xother10 spine10 other10 vdd_lanes vss deskew_line_input
xother11 spine11 other11 vdd_lanes vss deskew_line_input
xother12 spine12 other12 vdd_lanes vss deskew_line_input
xother13 spine13 other13 vdd_lanes vss deskew_line_input
xother14 spine14 other14 vdd_lanes vss deskew_line_input
cw_other1  other1  vss 3f
cw_other2  other2  vss 3f
cw_other3  other3  vss 3f
cw_other4  other4  vss 3f
cw_other5  other5  vss 3f
cw_other6  other6  vss 3f
cw_other7  other7  vss 3f
cw_other8  other8  vss 3f
cw_other9  other9  vss 3f
cw_other10 other10 vss 3f
cw_other11 other11 vss 3f
cw_other12 other12 vss 3f
cw_other13 other13 vss 3f
cw_other14 other14 vss 3f

* this lane
xlane spine16 lane5 lane4 lane3 lane2 lane1 lane0 trim3 trim2 trim1 trim0 lane_clock vdd vss
+ deskew_line
cw_lane_clock lane_clock vss 3f
xbuffer lane_clock ck ckb vdd vss slicer_clock_buffer

* track copy tap
rw_track spine0 track_tap 0.5
cw_track_tap track_tap vss 2f

.ends clock_path

* ------------------------------------------------------------------------------
* Second lane
* ------------------------------------------------------------------------------

* A lane that the DCC does not sample, on the lane code of the sampled lane
* and with its own trim code. Its own instances give it its own mismatch draw.
.subckt second_lane in lane5 lane4 lane3 lane2 lane1 lane0 trim3 trim2 trim1 trim0 ck ckb vdd vss
xline   in lane5 lane4 lane3 lane2 lane1 lane0 trim3 trim2 trim1 trim0 lane_clock vdd vss deskew_line
cw_lane_clock lane_clock vss 3f
xbuffer lane_clock ck ckb vdd vss slicer_clock_buffer

* clock loads
* Estimates of its slicer, divider, demux and sampler clock inputs with wire,
* the same as the benches put on ck of the sampled lane.
cload_ck  ck  vss 40f
cload_ckb ckb vss 40f
.ends second_lane

* ------------------------------------------------------------------------------
* Track copy
* ------------------------------------------------------------------------------

.subckt track_copy in track5 track4 track3 track2 track1 track0 trim3 trim2 trim1 trim0
+ track_ck track_ckb vdd vss
xline   in track5 track4 track3 track2 track1 track0 trim3 trim2 trim1 trim0 track_clock vdd vss
+ deskew_line
cw_track_clock track_clock vss 3f
xbuffer track_clock track_ck track_ckb vdd vss slicer_clock_buffer
.ends track_copy
