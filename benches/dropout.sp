* sigma-rail recovery from dropout: VIN sags below the target for 3 us and returns in 1 us
.include spice/sigma_rail.sp
.include benches/include/code16.sp
.param vref=0.6 iload=1e-4 cload=1e-10 vlow=0.8

vin vin 0 pwl(0 {vdd} 2u {vdd} 3u {vlow} 6u {vlow} 7u {vdd})
vrefsrc vref_src 0 {vref}
rref vref_src vref 10k
cref vref 0 0.5p
ven vin en 1k
xdut vin 0 vref en trim4 trim3 trim2 trim1 trim0 vout sigma_rail
iload vout 0 {iload}
cl vout 0 {cload + 1f}

.options method=gear reltol=1e-4
.save v(vout)
.tran 5n 14u

* EN follows VIN through its pin resistor, as on a chip where EN comes from the
* same rail. vout_peak_v is VOUT's highest point from the start of the return on.
.control
run
meas tran before avg v(vout) from=1.5u to=2u
meas tran sag min v(vout) from=5u to=6u
meas tran vout_peak_v max v(vout) from=6u to=14u
meas tran after avg v(vout) from=13u to=14u
let outside = abs(v(vout) - after) gt (0.01 * after)
let late = time ge 7u
let recover_us = vecmax(time * outside * late) - 7u
let recover_us = (recover_us gt 0) * recover_us * 1e6
print before sag vout_peak_v after recover_us
.endc
.end
