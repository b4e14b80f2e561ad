* sigma-rail start-up, EN tied to VIN, VIN ramped from 0 in 1 us and in 100 us
.include spice/sigma_rail.sp
.param vref=0.6 ramp=1u

vin vin 0 pwl(0 0 {ramp} {vdd})
vrefsrc vref_src 0 {vref}
rref vref_src vref 10k
cref vref 0 0.5p
ren vin en 1k
rt4 vin trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k
xdut vin 0 vref en trim4 trim3 trim2 trim1 trim0 vout sigma_rail
rload vout 0 900
cl vout 0 100p

.options method=gear reltol=1e-4
.save v(vout) i(vin)

* For each ramp: the last time after VIN's 95 % point that VOUT is outside 1 % of
* its settled value, counted from that point. A VOUT that settles more than 2 %
* away from 0.9 V never started, so the figure is then the whole run after it.
.control
alterparam ramp=1u
reset
tran 10n 12u
meas tran vfinal1 avg v(vout) from=11u to=12u
let ivin = -i(vin)
meas tran inrush1 max ivin
let last_out = vecmax(time * (abs(v(vout) - vfinal1) gt (0.01 * vfinal1)) * (time ge 0.95u))
let settle1 = (last_out gt 0.95u) * (last_out - 0.95u) * 1e6
if abs(vfinal1 - 0.9) gt 0.018
  let settle1 = 11
end
alterparam ramp=100u
reset
tran 50n 112u
meas tran vfinal100 avg v(vout) from=111u to=112u
let ivin = -i(vin)
meas tran inrush100 max ivin
let last_out = vecmax(time * (abs(v(vout) - vfinal100) gt (0.01 * vfinal100)) * (time ge 95u))
let settle100 = (last_out gt 95u) * (last_out - 95u) * 1e6
if abs(vfinal100 - 0.9) gt 0.018
  let settle100 = 17
end
let settle_us = max(tran1.settle1, settle100)
let inrush_ma = 1000 * max(tran1.inrush1, inrush100)
print tran1.settle1 settle100 settle_us inrush_ma
.endc
.end
