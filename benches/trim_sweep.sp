* sigma-rail VOUT against trim code, 1 mA, VREF 0.6 V
.include spice/sigma_rail.sp
.include benches/include/sources.sp
.param vref=0.6
.csparam supply = {vdd}

ven en_src 0 {vdd}
ren en_src en 1k
* the code's bits, set by alter at each step: one circuit loaded once
vt4 t4_src 0 0
vt3 t3_src 0 0
vt2 t2_src 0 0
vt1 t1_src 0 0
vt0 t0_src 0 0
rt4 t4_src trim4 1k
rt3 t3_src trim3 1k
rt2 t2_src trim2 1k
rt1 t1_src trim1 1k
rt0 t0_src trim0 1k
xdut vin 0 vref en trim4 trim3 trim2 trim1 trim0 vout sigma_rail
iload vout 0 1m

.control
let vcode = vector(32)
let code = 0
while code lt 32
  let bit4 = supply * floor(code / 16)
  let bit3 = supply * (floor(code / 8) - 2 * floor(code / 16))
  let bit2 = supply * (floor(code / 4) - 2 * floor(code / 8))
  let bit1 = supply * (floor(code / 2) - 2 * floor(code / 4))
  let bit0 = supply * (code - 2 * floor(code / 2))
  alter vt4 dc = $&bit4
  alter vt3 dc = $&bit3
  alter vt2 dc = $&bit2
  alter vt1 dc = $&bit1
  alter vt0 dc = $&bit0
  op
  let vcode[code] = v(vout)
  let code = code + 1
end
let steps = vcode[1,31] - vcode[0,30]
let min_step_mv = 1000 * vecmin(steps)
let max_step_mv = 1000 * vecmax(steps)
let vout_code0_v = vcode[0]
let vout_code16_v = vcode[16]
let vout_code31_v = vcode[31]
print min_step_mv max_step_mv vout_code0_v vout_code16_v vout_code31_v
.endc
.end
