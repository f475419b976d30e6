Interposer channel insertion loss at 1 GHz
* ==============================================================================
* channel.sp  Interposer insertion loss at 1 GHz, 50 ohm ports
* ==============================================================================
* Pads are left out, as the specification states the loss without them.

.include channel/interposer.sp

* ports
* The source sits at mid-rail, where the link's signals sit; the line is
* linear, so the bias leaves the loss unchanged.
vsource          source          0               dc {vdd/2} ac 1
rsource          source          victim_near     50
rload            victim_far      0               50
rneighbour_near  neighbour_near  0               50
rneighbour_far   neighbour_far   0               50

xchannel  victim_near  victim_far  neighbour_near  neighbour_far  0  interposer_bare

* |S21| is twice the load voltage for a 1 V source behind 50 ohm
.control
ac lin 1 1g 1g
let loss_db = -db(2*v(victim_far))
print loss_db
.endc

.end
