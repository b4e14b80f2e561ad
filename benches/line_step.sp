* sigma-rail line step, VIN 1.32 to 1.08 V and back in 100 ns
.include spice/sigma_rail.sp
.param vref=0.6 iload=0 cload=0

* VIN has its own waveform at every corner
vin vin 0 pwl(0 1.32 0.5u 1.32 0.6u 1.08 7.5u 1.08 7.6u 1.32)
vrefsrc vref_src 0 {vref}
rref vref_src vref 10k
cref vref 0 0.5p

* EN and the trim pins (code 16) hang on the stepped VIN through 1 kOhm, as a
* chip's logic on the same rail would, so they step with it
ren vin en 1k
rt4 vin trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k

xdut vin 0 vref en trim4 trim3 trim2 trim1 trim0 vout sigma_rail
.include benches/include/nodeset_on.sp
iload vout 0 {iload}
cl vout 0 {cload + 1f}

* KLU gave the figures of the default solver on this deck to five digits, in 59 % of
* its time (ss, zero load, 100 pF)
.options method=gear reltol=1e-4 klu
.save v(vout)
.tran 5n 12.5u

* Each edge is judged against the average of its last microsecond before the
* next edge or the end. At ss, -40 C, zero load into 100 pF, the slowest case
* seen, VOUT is within 0.1 mV of it 4.5 us after the fall and 2.5 us after the rise.
.control
run
meas tran settled_fall avg v(vout) from=6.5u to=7.5u
meas tran top_fall max v(vout) from=0.5u to=7.5u
meas tran bottom_fall min v(vout) from=0.5u to=7.5u
meas tran settled_rise avg v(vout) from=11.5u to=12.5u
meas tran top_rise max v(vout) from=7.5u to=12.5u
meas tran bottom_rise min v(vout) from=7.5u to=12.5u
let excursion_fall_mv = 1000 * max(top_fall - settled_fall, settled_fall - bottom_fall)
let excursion_rise_mv = 1000 * max(top_rise - settled_rise, settled_rise - bottom_rise)
let excursion_mv = max(excursion_fall_mv, excursion_rise_mv)

* peak-to-peak in both settling windows, to show that they are settled
meas tran fall_window_max max v(vout) from=6.5u to=7.5u
meas tran fall_window_min min v(vout) from=6.5u to=7.5u
meas tran rise_window_max max v(vout) from=11.5u to=12.5u
meas tran rise_window_min min v(vout) from=11.5u to=12.5u
let settled_p2p_mv = 1000 * max(fall_window_max - fall_window_min, rise_window_max - rise_window_min)
print excursion_fall_mv excursion_rise_mv excursion_mv settled_p2p_mv
.endc
.end
