* sigma-rail EN glitch: one low pulse on EN in regulation, 1 mA into 100 pF
.include spice/sigma_rail.sp
.include benches/include/sources.sp
.include benches/include/code16.sp
.param vref=0.6 iload=1e-3 pulse=20n

ven en_src 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 {1.001u + pulse} 0 {1.002u + pulse} {vdd})
ren en_src en 1k
xdut vin 0 vref en trim4 trim3 trim2 trim1 trim0 vout sigma_rail
cl vout 0 100p

* The load sink fades out below about 0.1 V, so that it cannot pull VOUT
* negative while the regulator is off.
bload vout 0 i = {iload} * tanh(v(vout) / 25m)

.options method=gear reltol=1e-4
.save v(vout)
.tran 5n 8u

* The band is 1 % of VOUT before the pulse, and the recovery time runs from
* EN's falling edge. A VOUT still outside the band at the end reads as the
* whole run after the edge.
.control
run
meas tran vbefore avg v(vout) from=0.5u to=1u
meas tran vout_min_v min v(vout) from=1u to=8u
let dip_mv = 1000 * (vbefore - vout_min_v)
let outside = abs(v(vout) - vbefore) gt (0.01 * vbefore)
let after = time ge 1u
let last_out = vecmax(time * outside * after)
let recover_us = (last_out gt 1u) * (last_out - 1u) * 1e6
print vbefore vout_min_v dip_mv recover_us
.endc
.end
