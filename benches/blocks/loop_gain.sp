* loop gain stage by stage at one load point, for scripts/loop_gain.py
.include benches/include/sigma_rail_open.sp
.include benches/include/sources.sp
.include benches/include/code16.sp
.param vref=0.6 iload=1e-2 cload=1e-10

ven en_src 0 {vdd}
ren en_src en 1k
xdut vin 0 vref en trim4 trim3 trim2 trim1 trim0 vout vfb inp sigma_rail_open

* the loop bench's probes: voltage injection from vfb to inp, current injection into vfb
vprobe vfb inp dc 0 ac 1
iprobe 0 vfb dc 0 ac 0

iload vout 0 {iload}
cl vout 0 {cload + 1f}

* the loop bench's tolerance, so that both find the same operating point
.options reltol=1e-3

.control
* Tian's combination as in the loop bench, at exact decade points from 0.01 Hz. Every ac
* solves the operating point again, so the deck runs no separate op.
ac dec 20 0.01 1g
let tv = -v(vfb) / v(inp)
let a_amp = v(xdut.xcore.vgn) / v(inp)
let a_e = v(xdut.xcore.gate) / v(xdut.xcore.vgn)
let a_mp = v(vout) / v(xdut.xcore.gate)
let beta = v(vfb) / v(vout)
let vgp_vgn = v(xdut.xcore.vgp) / v(xdut.xcore.vgn)
let fa_vgn = v(xdut.xcore.xea_fa) / v(xdut.xcore.vgn)
echo "loop_gain_dev begin"
* @devices
echo "loop_gain_dev end"
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 0.01 1g
let iy = vprobe#branch
let ti_ratio = (1 - iy) / iy
let loop = (ac1.tv * ti_ratio - 1) / (ac1.tv + ti_ratio + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * unwrap(cph(loop))
meas ac gbw_hz when loop_db=0 fall=1
meas ac phase_at_gbw find loop_deg at=gbw_hz
meas ac loop_db_dc find loop_db at=0.01
meas ac loop_db_1k find loop_db at=1k
meas ac loop_db_100k find loop_db at=100k
let a_amp_dc = mag(ac1.a_amp[0])
let a_e_dc = mag(ac1.a_e[0])
let a_mp_dc = mag(ac1.a_mp[0])
let beta_dc = mag(ac1.beta[0])
let a_amp_1k = mag(ac1.a_amp[100])
let a_e_1k = mag(ac1.a_e[100])
let a_mp_1k = mag(ac1.a_mp[100])
let beta_1k = mag(ac1.beta[100])
let a_e_100k = mag(ac1.a_e[140])
let vgp_vgn_100k = mag(ac1.vgp_vgn[140])
let fa_vgn_100k = mag(ac1.fa_vgn[140])
* index check: 1 kHz and 100 kHz give 1000.1
let freq_check = real(ac1.frequency[100]) + real(ac1.frequency[140]) * 1e-6
echo "loop_gain_ac begin"
print gbw_hz phase_at_gbw loop_db_dc loop_db_1k loop_db_100k
print a_amp_dc a_e_dc a_mp_dc beta_dc a_amp_1k a_e_1k a_mp_1k beta_1k
print a_e_100k vgp_vgn_100k fa_vgn_100k freq_check
echo "loop_gain_ac end"
.endc
.end
