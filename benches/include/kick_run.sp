* load kick and its ringing figure, shared by the decks of the kick
ven en_src 0 {vdd}
ren en_src en 1k
xdut vin 0 vref en trim4 trim3 trim2 trim1 trim0 vout sigma_rail
iload vout 0 {iload}
ikick vout 0 pwl(0 0 0.2u 0 0.21u {kick} 2.2u {kick} 2.21u 0)
cl vout 0 {cload + 1f}
.save v(vout)

* Each kick gives a first deviation from the new settled value and, if the
* loop rings, a second one of the other sign. Their ratio is the figure: a
* two-pole loop with 45 degrees of margin rings at about 0.23.
.control
tran 1n 4.2u
meas tran settled_up avg v(vout) from=1.9u to=2.2u
meas tran first_up_at min_at v(vout) from=0.2u to=1.9u
meas tran first_up min v(vout) from=0.2u to=1.9u
meas tran second_up max v(vout) from=$&first_up_at to=1.9u
meas tran settled_down avg v(vout) from=3.9u to=4.2u
meas tran first_down_at max_at v(vout) from=2.2u to=3.9u
meas tran first_down max v(vout) from=2.2u to=3.9u
meas tran second_down min v(vout) from=$&first_down_at to=3.9u
let dev_up = settled_up - first_up
let dev_down = first_down - settled_down
let ring_up = max(second_up - settled_up, 0) / dev_up
let ring_down = max(settled_down - second_down, 0) / dev_down
let ring_ratio = max(ring_up, ring_down)
let dip_mv = 1000 * dev_up
print ring_up ring_down ring_ratio dip_mv
.endc
