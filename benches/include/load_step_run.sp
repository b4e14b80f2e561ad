* load step and its figures, shared by the decks of the load step
ven en_src 0 {vdd}
ren en_src en 1k
xdut vin 0 vref en trim4 trim3 trim2 trim1 trim0 vout sigma_rail
iload vout 0 pwl(0 0 1u 0 1.1u 10m 5u 10m 5.1u 0)
cl vout 0 {cload + 1f}
.save v(vout) v(vin) v(xdut.xcore.sa)

.control
run
meas tran before_up avg v(vout) from=0.5u to=1u
meas tran low min v(vout) from=1u to=5u
meas tran before_down avg v(vout) from=4u to=5u
meas tran high max v(vout) from=5u to=10u
let undershoot_mv = 1000 * (before_up - low)
let overshoot_mv = 1000 * (high - before_down)

* peak-to-peak in the settled windows before each edge and at the end, so
* that an output in a limit cycle is never read as an undershoot figure
meas tran before_up_max max v(vout) from=0.5u to=1u
meas tran before_up_min min v(vout) from=0.5u to=1u
meas tran before_down_max max v(vout) from=4u to=5u
meas tran before_down_min min v(vout) from=4u to=5u
meas tran end_max max v(vout) from=9u to=10u
meas tran end_min min v(vout) from=9u to=10u
let settled_p2p_mv = 1000 * max(max(before_up_max - before_up_min, before_down_max - before_down_min), end_max - end_min)

* after the release the gate sits at VIN until the loop catches up, and VOUT
* dips below its zero-load level a microsecond or two later
meas tran low_after min v(vout) from=5u to=10u
let release_dip_mv = 1000 * (before_up - low_after)
print undershoot_mv overshoot_mv settled_p2p_mv release_dip_mv

* The dropout detector's devices take their supply from sa, which its comparator
* holds at VSS in regulation. The figure is VIN less sa, settled at zero load and
* at 10 mA, so a detector that fires in regulation reads near zero.
meas tran sa_idle max v(xdut.xcore.sa) from=0.5u to=1u
meas tran sa_load max v(xdut.xcore.sa) from=4u to=5u
meas tran supply avg v(vin) from=0.5u to=1u
let detector_idle_mv = 1000 * (supply - max(sa_idle, sa_load))
print detector_idle_mv

* the waveform for the datasheet, in this run's folder
wrdata load_step_vout.txt v(vout)
.endc
