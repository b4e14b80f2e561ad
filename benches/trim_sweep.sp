* sigma-rail VOUT against trim code, 1 mA, VREF 0.6 V
.include spice/sigma_rail.sp
.include benches/include/sources.sp
.param vref=0.6

ven en_src 0 {vdd}
ren en_src en 1k
* the code as one swept voltage and its bits decoded from it, so that a DC sweep
* steps through all 32 codes, each point starting from the one before
vcode code 0 0
bt0 t0_src 0 v = {vdd} * (floor((v(code) + 0.25) / 1) - 2 * floor((v(code) + 0.25) / 2))
bt1 t1_src 0 v = {vdd} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
bt2 t2_src 0 v = {vdd} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
bt3 t3_src 0 v = {vdd} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
bt4 t4_src 0 v = {vdd} * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))
rt4 t4_src trim4 1k
rt3 t3_src trim3 1k
rt2 t2_src trim2 1k
rt1 t1_src trim1 1k
rt0 t0_src trim0 1k
xdut vin 0 vref en trim4 trim3 trim2 trim1 trim0 vout sigma_rail
iload vout 0 1m

.control
dc vcode 0 31 1
let vcode = v(vout)
let steps = vcode[1,31] - vcode[0,30]
let min_step_mv = 1000 * vecmin(steps)
let max_step_mv = 1000 * vecmax(steps)
let vout_code0_v = vcode[0]
let vout_code16_v = vcode[16]
let vout_code31_v = vcode[31]
print min_step_mv max_step_mv vout_code0_v vout_code16_v vout_code31_v
.endc
.end
