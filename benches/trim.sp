* sigma-rail production trim at 1.2 V, 27 C and 1 mA, then VOUT error at the row's supply and temperature
.include spice/sigma_rail.sp
.param vref=0.6 vsup=1.2 iout=1m b4=1 b3=0 b2=0 b1=0 b0=0 rowload=0

vin vin 0 {vsup}
vrefsrc vref_src 0 {vref}
rref vref_src vref 10k
cref vref 0 0.5p
ven en_src 0 {vsup}
ren en_src en 1k
vt4 t4_src 0 {b4 * vsup}
vt3 t3_src 0 {b3 * vsup}
vt2 t2_src 0 {b2 * vsup}
vt1 t1_src 0 {b1 * vsup}
vt0 t0_src 0 {b0 * vsup}
rt4 t4_src trim4 1k
rt3 t3_src trim3 1k
rt2 t2_src trim2 1k
rt1 t1_src trim1 1k
rt0 t0_src trim0 1k
xdut vin 0 vref en trim4 trim3 trim2 trim1 trim0 vout sigma_rail
iload vout 0 {iout}
* row loads in one transient, from the 1 mA operating point: 1 mA, zero load, 10 mA,
* with slow ramps so that the loop follows and each window is a DC point
irow vout 0 pwl(0 {rowload * 1m} 6u {rowload * 1m} 8u 0 16u 0 18u {rowload * 10m} 26u {rowload * 10m})
btemp temp_sense 0 v = temper
vrow row_vdd 0 {vdd}

.control
* declared before the first analysis, so that they outlive each reset
let row_vdd = 0
let row_temp = 0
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
let e = 0
let trim_code = 0
let vout_error_pct = 0

* the row's own supply and temperature
op
let row_vdd = v(row_vdd)
let row_temp = v(temp_sense)

* production trim: read at code 16, pick from the nominal step table, verify
alterparam vsup = 1.2
alterparam iout = 1m
alterparam b4 = 1
reset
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
  let bit4 = floor(code / 16)
  let bit3 = floor(code / 8) - 2 * floor(code / 16)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit0 = code - 2 * floor(code / 2)
  alterparam b4 = $&bit4
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  reset
  option temp = 27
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

* trimmed part at the row's supply and temperature, loads 0, 1 and 10 mA
let bit4 = floor(code / 16)
let bit3 = floor(code / 8) - 2 * floor(code / 16)
let bit2 = floor(code / 4) - 2 * floor(code / 8)
let bit1 = floor(code / 2) - 2 * floor(code / 4)
let bit0 = code - 2 * floor(code / 2)
alterparam b4 = $&bit4
alterparam b3 = $&bit3
alterparam b2 = $&bit2
alterparam b1 = $&bit1
alterparam b0 = $&bit0
alterparam vsup = $&row_vdd
alterparam iout = 0
alterparam rowload = 1
reset
option temp = $&row_temp

* A transient, because the operating point at zero load can fail when cold; it
* starts from the 1 mA point, which converges, and each window ends settled.
tran 20n 26u
meas tran v_one avg v(vout) from=5u to=6u
meas tran v_zero avg v(vout) from=15u to=16u
meas tran v_ten avg v(vout) from=25u to=26u
let worst = max(max(abs(v_one - 0.9), abs(v_zero - 0.9)), abs(v_ten - 0.9))
let trim_code = code
let vout_error_pct = 100 * worst / 0.9
print trim_code vout_error_pct
.endc
.end
