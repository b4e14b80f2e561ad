* sigma-rail function: enable, zero load, load steps, code 16
.include spice/sigma_rail.sp
.param vref=0.6 cload=0

vin vin 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 10k
cref vref 0 0.5p
ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_src en 1k

* code 16
vt4 t4_src 0 {vdd}
rt4 t4_src trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k

xdut vin 0 vref en trim4 trim3 trim2 trim1 trim0 vout sigma_rail

* load: sink that collapses below 0.1 V. It draws 1 mA while disabled, so VOUT
* starts discharged, and drops to zero at EN for the zero-load window.
vset set 0 pwl(0 1m 1u 1m 1.001u 0 10u 0 10.1u 1m 15u 1m 15.1u 10m 20u 10m 20.1u 0.1m 25u 0.1m 25.1u 0)
bload vout 0 i = v(set) * tanh(max(v(vout), 0) / 0.03)
cl vout 0 {cload + 1f}

.options method=gear reltol=1e-4
.save v(vout) v(set)
.tran 20n 30u

* settled windows: zero load, 1 mA, 10 mA, 0.1 mA, zero load again
.meas tran zero_max max v(vout) from=7u to=10u
.meas tran zero_min min v(vout) from=7u to=10u
.meas tran one_max max v(vout) from=13u to=15u
.meas tran one_min min v(vout) from=13u to=15u
.meas tran ten_max max v(vout) from=18u to=20u
.meas tran ten_min min v(vout) from=18u to=20u
.meas tran tenth_max max v(vout) from=23u to=25u
.meas tran tenth_min min v(vout) from=23u to=25u
.meas tran end_max max v(vout) from=28u to=30u
.meas tran end_min min v(vout) from=28u to=30u
.meas tran vout_zero_v avg v(vout) from=8u to=10u
.meas tran vout_ten_v avg v(vout) from=19u to=20u

* wake at zero load from a discharged VOUT: the highest VOUT before the 1 mA step
.meas tran wake_peak_v max v(vout) from=1u to=10u
.meas tran vout_start_v avg v(vout) from=0.5u to=1u

* peak-to-peak of each settled window, so that a limit cycle shows as such
.meas tran zero_p2p_mv param='1000 * (zero_max - zero_min)'
.meas tran ten_p2p_mv param='1000 * (ten_max - ten_min)'
.meas tran tenth_p2p_mv param='1000 * (tenth_max - tenth_min)'
.meas tran vout_error_pct param='100 / 0.9 * max(max(max(abs(zero_max - 0.9), abs(zero_min - 0.9)), max(abs(one_max - 0.9), abs(one_min - 0.9))), max(max(max(abs(ten_max - 0.9), abs(ten_min - 0.9)), max(abs(tenth_max - 0.9), abs(tenth_min - 0.9))), max(abs(end_max - 0.9), abs(end_min - 0.9))))'
.end
