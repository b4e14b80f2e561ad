* sigma-rail wake-up at zero load from a VOUT left floating high while disabled
.include spice/sigma_rail.sp
.include benches/include/sources.sp
.include benches/include/code16.sp
.param vref=0.6 cload=1e-10

* No load and no discharge: MP's leakage lifts VOUT towards VIN before EN, and
* after EN only the ladder's 10 uA pulls it back down to 0.9 V.
ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_src en 1k
xdut vin 0 vref en trim4 trim3 trim2 trim1 trim0 vout sigma_rail
cl vout 0 {cload + 1f}

.options method=gear reltol=1e-4
.save v(vout) i(vin)
.tran 20n 40u

.control
run
meas tran vstart avg v(vout) from=0.5u to=1u
meas tran vfinal avg v(vout) from=38u to=40u
let outside = abs(v(vout) - vfinal) gt (0.01 * vfinal)
let after = time ge 1u
let last_out = vecmax(time * outside * after)
let float_wake_us = (last_out gt 1u) * (last_out - 1u) * 1e6
let ivin = -i(vin)
meas tran inrush_a max ivin from=1u to=40u
let inrush_ma = inrush_a * 1000
print vstart vfinal float_wake_us inrush_ma
.endc
.end
