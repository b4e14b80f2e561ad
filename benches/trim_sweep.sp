* sigma-rail VOUT against trim code, 1 mA, VREF 0.6 V
.include spice/sigma_rail.sp
.include benches/include/sources.sp
.param vref=0.6 window=2u

ven en_src 0 {vdd}
ren en_src en 1k
* the code counts up by one every window, 0 in the first and 31 in the last
vt0 t0_src 0 pulse(0 {vdd} {window} 1n 1n {window - 1n} {2 * window})
vt1 t1_src 0 pulse(0 {vdd} {2 * window} 1n 1n {2 * window - 1n} {4 * window})
vt2 t2_src 0 pulse(0 {vdd} {4 * window} 1n 1n {4 * window - 1n} {8 * window})
vt3 t3_src 0 pulse(0 {vdd} {8 * window} 1n 1n {8 * window - 1n} {16 * window})
vt4 t4_src 0 pulse(0 {vdd} {16 * window} 1n 1n {16 * window - 1n} {32 * window})
rt4 t4_src trim4 1k
rt3 t3_src trim3 1k
rt2 t2_src trim2 1k
rt1 t1_src trim1 1k
rt0 t0_src trim0 1k
xdut vin 0 vref en trim4 trim3 trim2 trim1 trim0 vout sigma_rail
iload vout 0 1m

.options method=gear reltol=1e-4
.save v(vout)

* Each code is read as the mean of the last 0.4 us of its 2 us window. Against one
* operating point per code this reads the same to 4 uV at tt and ff and to 6 uV
* at ss and -40 C, where the loop settles slowest, in less than half the time.
.control
let window = 2u
tran 50n 64u
let vcode = vector(32)
let code = 0
while code lt 32
  let t2 = (code + 1) * window
  let t1 = t2 - 0.4u
  meas tran vwindow avg v(vout) from=$&t1 to=$&t2
  let vcode[code] = vwindow
  let code = code + 1
end
let steps = vcode[1,31] - vcode[0,30]
let min_step_mv = 1000 * vecmin(steps)
let max_step_mv = 1000 * vecmax(steps)
let vout_code0_v = vcode[0]
let vout_code16_v = vcode[16]
let vout_code31_v = vcode[31]
print min_step_mv max_step_mv vout_code0_v vout_code16_v vout_code31_v
* the curve for the datasheet, in this run's folder
wrdata trim_sweep_vout.txt v(vout)
.endc
.end
