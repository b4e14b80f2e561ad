* sigma-rail disabled: supply current, pass gate and VOUT pull-down at every code
.include spice/sigma_rail.sp
.param vref=0.6 rforce=1e15

vin vin 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 10k
cref vref 0 0.5p
ven en_src 0 0
ren en_src en 1k
* TRIM steps through all 32 codes, one every 400 ns from 0.4 us on
vt0 t0_src 0 pulse(0 {vdd} 0.8u 1n 1n 399n 800n)
vt1 t1_src 0 pulse(0 {vdd} 1.2u 1n 1n 799n 1.6u)
vt2 t2_src 0 pulse(0 {vdd} 2.0u 1n 1n 1.599u 3.2u)
vt3 t3_src 0 pulse(0 {vdd} 3.6u 1n 1n 3.199u 6.4u)
vt4 t4_src 0 pulse(0 {vdd} 6.8u 1n 1n 6.399u 12.8u)
rt4 t4_src trim4 1k
rt3 t3_src trim3 1k
rt2 t2_src trim2 1k
rt1 t1_src trim1 1k
rt0 t0_src trim0 1k

xdut vin 0 vref en trim4 trim3 trim2 trim1 trim0 vout sigma_rail

* VOUT open, or forced to VIN through vforce, which then carries the whole pin current. At VIN
* the pass device carries nothing, and every pull-down path sees the highest VOUT it can.
vforce vout_force 0 {vdd}
rforce vout_force vout {rforce}

.options method=gear reltol=1e-4
.control
let idis = vector(32)
let gate = vector(32)
let pull = vector(32)

* VOUT open: supply current and pass gate in the settled half of each code's window
tran 10n 13.2u
let code = 0
while code lt 32
  let t1 = 0.6u + 0.4u * code
  let t2 = t1 + 0.2u
  meas tran isup avg i(vin) from=$&t1 to=$&t2
  meas tran vgate avg v(xdut.xcore.gate) from=$&t1 to=$&t2
  meas tran vsupply avg v(vin) from=$&t1 to=$&t2
  let idis[code] = -1e6 * isup
  let gate[code] = 1000 * (vsupply - vgate)
  let code = code + 1
end

* VOUT forced to VIN: current into the VOUT pin, every device on it counted
alterparam rforce = 1
reset
tran 10n 13.2u
let code = 0
while code lt 32
  let t1 = 0.6u + 0.4u * code
  let t2 = t1 + 0.2u
  meas tran ipull avg i(vforce) from=$&t1 to=$&t2
  let pull[code] = -1e6 * ipull
  let code = code + 1
end
let idis_ua = vecmax(idis)
let gate_below_vin_mv = vecmax(gate)

let pulldown_ua = vecmax(pull)
print idis_ua gate_below_vin_mv pulldown_ua
.endc
.end
