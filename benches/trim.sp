* sigma-rail production trim at 1.2 V, 27 C and 1 mA, then VOUT error at the row's supply and temperature
*
* One circuit is loaded once: the code, the supply and the temperature change by
* alter and option, never by reset, so that the part trimmed is the part measured
* (a reset re-reads the netlist, and with mismatch models that can mean a new draw).
.include spice/sigma_rail.sp
.param vref=0.6
.csparam row_vdd = {vdd}

vin vin 0 1.2
vrefsrc vref_src 0 {vref}
rref vref_src vref 10k
cref vref 0 0.5p
ven en_src 0 1.2
ren en_src en 1k
* code 16 to start with
vt4 t4_src 0 1.2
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
* 1 mA at the operating points of the trim; in the row's transient 1 mA, then zero load,
* then 10 mA, with 1 us ramps so that the loop follows and each window is a DC point.
* Each window is the last 0.5 us of 3 us after its ramp: when cold, 10 mA reads 12 uV
* (0.0013 %) below the same window 5 us after the ramp, and 1 mA and zero load agree to 1 uV.
iload vout 0 pwl(0 1m 0.5u 1m 1.5u 0 4.5u 0 5.5u 10m 8.5u 10m)

.control
let row_temp = $temp
let v16 = 0
let code = 0
let tries = 0
let best_code = 0
let best_err = 1
let err = 0
let bit4 = 0
let bit3 = 0
let bit2 = 0
let bit1 = 0
let bit0 = 0
let worst = 0
let trim_code = 0
let vout_error_pct = 0

* production trim: read at code 16, pick from the nominal step table, verify
option temp = 27
op
let v16 = v(vout)
let code = floor(16 + 277.78 * (1 - v16 / 0.9) + 0.5)
if code lt 0
  let code = 0
end
if code gt 31
  let code = 31
end
let tries = 0
let best_code = code
let best_err = 1
while tries lt 2
  let bit4 = 1.2 * floor(code / 16)
  let bit3 = 1.2 * (floor(code / 8) - 2 * floor(code / 16))
  let bit2 = 1.2 * (floor(code / 4) - 2 * floor(code / 8))
  let bit1 = 1.2 * (floor(code / 2) - 2 * floor(code / 4))
  let bit0 = 1.2 * (code - 2 * floor(code / 2))
  alter vt4 dc = $&bit4
  alter vt3 dc = $&bit3
  alter vt2 dc = $&bit2
  alter vt1 dc = $&bit1
  alter vt0 dc = $&bit0
  op
  let err = v(vout) - 0.9
  if abs(err) lt abs(best_err)
    let best_err = err
    let best_code = code
  end
  * within half a step, or no neighbour left: keep it
  if abs(err) lt 0.00162
    let tries = 2
  else
    let code = code - (err gt 0) + (err lt 0)
    if code lt 0
      let tries = 2
    end
    if code gt 31
      let tries = 2
    end
  end
  let tries = tries + 1
end
let code = best_code

* trimmed part at the row's supply and temperature, loads 1, 0 and 10 mA
let bit4 = row_vdd * floor(code / 16)
let bit3 = row_vdd * (floor(code / 8) - 2 * floor(code / 16))
let bit2 = row_vdd * (floor(code / 4) - 2 * floor(code / 8))
let bit1 = row_vdd * (floor(code / 2) - 2 * floor(code / 4))
let bit0 = row_vdd * (code - 2 * floor(code / 2))
alter vt4 dc = $&bit4
alter vt3 dc = $&bit3
alter vt2 dc = $&bit2
alter vt1 dc = $&bit1
alter vt0 dc = $&bit0
alter vin dc = $&row_vdd
alter ven dc = $&row_vdd
option temp = $&row_temp

* A transient, because the operating point at zero load can fail when cold; it
* starts from the 1 mA point, which converges, and each window ends settled. The
* step is left to the truncation-error control (at most 50 ns): the load moves
* slowly, and the windows are averages of a settled output.
tran 50n 8.5u
meas tran v_one avg v(vout) from=0.2u to=0.5u
meas tran v_zero avg v(vout) from=4.0u to=4.5u
meas tran v_ten avg v(vout) from=8.0u to=8.5u
let worst = max(max(abs(v_one - 0.9), abs(v_zero - 0.9)), abs(v_ten - 0.9))
let trim_code = code
let vout_error_pct = 100 * worst / 0.9
print trim_code vout_error_pct
.endc
.end
