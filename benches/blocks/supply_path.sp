* load regulation and supply to VOUT at 100 kHz and 3 MHz with the loop closed, for scripts/loop_gain.py
.include spice/sigma_rail.sp
.include benches/include/sources.sp
.include benches/include/code16.sp
.param vref=0.6 iload=1e-2 cload=1e-10

* EN through its pin from a quiet source, as in the supply-rejection bench
ven en_src 0 {vdd}
ren en_src en 1k
xdut vin 0 vref en trim4 trim3 trim2 trim1 trim0 vout sigma_rail

iload vout 0 {iload}
cl vout 0 {cload + 1f}

.control
* @op
op
let vout_dc = v(vout)
let verr_dc = v(xdut.vfb) - v(vref)
let vgn_dc = v(xdut.xcore.vgn)
let vgp_dc = v(xdut.xcore.vgp)
let gate_dc = v(xdut.xcore.gate)
let fa_dc = v(xdut.xcore.xea_fa)
echo "supply_op begin"
print vout_dc verr_dc vgn_dc vgp_dc gate_dc fa_dc
* @devices
echo "supply_op end"

* @ac
alter vin ac = 1
ac lin 3 100k 3meg
let re_100k = real(v(vout)[0])
let im_100k = imag(v(vout)[0])
let re_3meg = real(v(vout)[2])
let im_3meg = imag(v(vout)[2])
let freq_check = real(frequency[0]) + real(frequency[2]) * 1e-6
echo "supply_ac begin"
print re_100k im_100k re_3meg im_3meg freq_check
echo "supply_ac end"
* @end
.endc
.end
