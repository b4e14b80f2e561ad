* ea bench: balance point, gain, output resistance, slew and disabled current
.include spice/ea.sp
.param vdd=1.2 vref=0.6 ib=1u enable=1

* supplies and bias
vea vin_ea 0 {vdd}
vld vin_ld 0 {vdd}
iib ib_ea 0 {ib*enable}
iibc ib_cpt 0 {ib*enable}
xmib ib_cpt ib_cpt vin_ea vin_ea sg13_lv_pmos w=1u l=2u ng=1
ven en 0 {vdd*enable}
venb enb 0 {vdd*(1-enable)}

* amplifier, VREF on inn
xea vin_ea 0 inp inn vgn vgp ib_ea en enb vin_ea ib_cpt sa ea
vinn inn 0 {vref}

* M5 and M7 of the composite stage as loads, Miller capacitor
xm5 d5 vgn 0 0 sg13_lv_nmos w=1.5u l=2u ng=2
v5 d5 0 {vdd-0.45}
xm7 d7 vgp vin_ld vin_ld sg13_lv_pmos w=8u l=0.5u ng=2
v7 d7 d8 0
xm8 d8 d8 0 0 sg13_lv_nmos w=1u l=1u
vcm vgn cm 0
cm cm 0 2.5p

* holds vgn for the slew current, open until the slew run
rhold vgn hold 1e15
vhold hold 0 0

* balance servo
* The servo drives inp until I(M5) = I(M7). Its 100 F capacitor freezes it above 1 mHz,
* so AC and transient runs see the open amplifier.
bsrv 0 srv i = -i(v5) - i(v7)
rsrv srv 0 1e9
csrv srv 0 100
binp inp stim v = {vref} - 0.1*tanh(10*v(srv))
vstim stim 0 dc 0 ac 1

.control
save all @n.xea.xm1.nsg13_lv_nmos[gm]
+ @n.xea.xmt.nsg13_lv_nmos[vsat] @n.xea.xm2.nsg13_lv_nmos[vsat]
+ @n.xea.xmpt2.nsg13_lv_pmos[vsat] @n.xea.xmpc2.nsg13_lv_pmos[vsat]
+ @n.xea.xmnc2.nsg13_lv_nmos[vsat] @n.xea.xmnm2.nsg13_lv_nmos[vsat]
+ @n.xea.xmfn.nsg13_lv_nmos[vsat] @n.xea.xmfp.nsg13_lv_pmos[vsat]
+ @n.xea.xmdn1.nsg13_lv_nmos[ids] @n.xea.xmdp1.nsg13_lv_pmos[ids]

* balance point
op
let gm1_us = @n.xea.xm1.nsg13_lv_nmos[gm] * 1e6
let i_m5_ua = -i(v5) * 1e6
let i_m7_ua = i(v7) * 1e6
let vgn_v = v(vgn)
let vgp_v = v(vgp)
let offset_mv = (v(inp) - v(inn)) * 1e3
let idd_ua = -i(vea) * 1e6
let i_classab_ua = (@n.xea.xmdn1.nsg13_lv_nmos[ids] + abs(@n.xea.xmdp1.nsg13_lv_pmos[ids])) * 1e6
let margin_tail_mv = @n.xea.xmt.nsg13_lv_nmos[vsat] * 1e3
let margin_in_mv = @n.xea.xm2.nsg13_lv_nmos[vsat] * 1e3
let margin_psrc_mv = @n.xea.xmpt2.nsg13_lv_pmos[vsat] * 1e3
let margin_pcas_mv = @n.xea.xmpc2.nsg13_lv_pmos[vsat] * 1e3
let margin_ncas_mv = @n.xea.xmnc2.nsg13_lv_nmos[vsat] * 1e3
let margin_nmir_mv = @n.xea.xmnm2.nsg13_lv_nmos[vsat] * 1e3
let margin_fn_mv = @n.xea.xmfn.nsg13_lv_nmos[vsat] * 1e3
let margin_fp_mv = @n.xea.xmfp.nsg13_lv_pmos[vsat] * 1e3
print gm1_us i_m5_ua i_m7_ua vgn_v vgp_v offset_mv idd_ua i_classab_ua
print margin_tail_mv margin_in_mv margin_psrc_mv margin_pcas_mv margin_ncas_mv margin_nmir_mv margin_fn_mv margin_fp_mv
setplot const
let gm1_us = op1.gm1_us
let vgn_bal = op1.vgn_v
let vinp_bal = op1.v(inp)

* open-loop gain at 1 Hz, below the output pole
ac dec 10 1 100meg
let gain_db = vdb(vgn)[0]
let gain_vgp_db = vdb(vgp)[0]
let rout_mohm = mag(v(vgn)[0]) / const.gm1_us
meas ac ugf_hz when vdb(vgn)=0
print gain_db gain_vgp_db rout_mohm

* slew current at vgn held at balance, inputs 0.2 V apart
alter vhold dc = const.vgn_bal
alter rhold = 1
alter rsrv = 1e-6
alter vinn dc = 0.5
alter vstim dc = const.vinp_bal - 0.5
op
let i_slew_up_ua = i(vhold) * 1e6
alter vinn dc = 0.7
alter vstim dc = const.vinp_bal - 0.7
op
let i_slew_dn_ua = -i(vhold) * 1e6
setplot const
let i_slew_up_ua = op2.i_slew_up_ua
let i_slew_dn_ua = op3.i_slew_dn_ua
let t_slew_us = 2.5 * 0.6 / min(i_slew_up_ua, i_slew_dn_ua)
print i_slew_up_ua i_slew_dn_ua t_slew_us

* disabled, from a transient
alterparam enable=0
reset
tran 10n 2u
meas tran idd_off avg i(vea) from=1u to=2u
meas tran vgn_off find v(vgn) at=2u
meas tran vdd_off find v(vin_ea) at=2u
meas tran vgp_off find v(vgp) at=2u
let idd_off_ua = -idd_off * 1e6
let vgn_off_mv = vgn_off * 1e3
let vgp_off_mv = (vdd_off - vgp_off) * 1e3
print idd_off_ua vgn_off_mv vgp_off_mv
.endc
.end
