* quiescent current of each branch at zero load, from a transient through enable
.include spice/sigma_rail.sp
.include benches/include/sources.sp
.include benches/include/code16.sp
.param vref=0.6 iload=0 cload=0

ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_src en 1k
xdut vin 0 vref en trim4 trim3 trim2 trim1 trim0 vout sigma_rail
iload vout 0 {iload}
cl vout 0 {cload + 1f}

.options method=gear reltol=1e-4
.save v(vout) i(vin)
+ @n.xdut.xladder.xmfoot.nsg13_lv_nmos[ids]
+ @n.xdut.xbias.xmp3.nsg13_lv_pmos[ids] @n.xdut.xbias.xmp4.nsg13_lv_pmos[ids]
+ @n.xdut.xbias.xmp5.nsg13_lv_pmos[ids] @n.xdut.xbias.xms3.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xea.xmpr.nsg13_lv_pmos[ids] @n.xdut.xcore.xea.xmpn1.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xea.xmpn2.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xea.xmpb.nsg13_lv_pmos[ids] @n.xdut.xcore.xea.xmpp2.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xea.xmt.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xea.xmpt1.nsg13_lv_pmos[ids] @n.xdut.xcore.xea.xmpt2.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xea.xmpc1.nsg13_lv_pmos[ids] @n.xdut.xcore.xea.xmpc2.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xea.xmpab.nsg13_lv_pmos[ids] @n.xdut.xcore.xea.xmdp1.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xcpt.xmib.nsg13_lv_pmos[ids] @n.xdut.xcore.xcpt.xmb1.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xcpt.xm5.nsg13_lv_nmos[ids] @n.xdut.xcore.xcpt.xm6.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xcpt.xm7.nsg13_lv_pmos[ids] @n.xdut.xcore.xcpt.xm9.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xcpt.xms1.nsg13_lv_pmos[ids] @n.xdut.xcore.xcpt.xms3.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xcpt.xma1.nsg13_lv_pmos[ids] @n.xdut.xcore.xcpt.xma3.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xpass.xmp.nsg13_lv_pmos[ids]

.control
tran 50n 20u

* each figure is the mean over the last 5 us, in uA, drawn from VIN unless named
meas tran i_supply avg i(vin) from=15u to=20u
meas tran i_ladder avg @n.xdut.xladder.xmfoot.nsg13_lv_nmos[ids] from=15u to=20u
meas tran i_bias_p3 avg @n.xdut.xbias.xmp3.nsg13_lv_pmos[ids] from=15u to=20u
meas tran i_bias_p4 avg @n.xdut.xbias.xmp4.nsg13_lv_pmos[ids] from=15u to=20u
meas tran i_bias_p5 avg @n.xdut.xbias.xmp5.nsg13_lv_pmos[ids] from=15u to=20u
meas tran i_bias_s3 avg @n.xdut.xbias.xms3.nsg13_lv_pmos[ids] from=15u to=20u
meas tran i_ea_pr avg @n.xdut.xcore.xea.xmpr.nsg13_lv_pmos[ids] from=15u to=20u
* XMPN is two parallel stacks; the upper pair carries the whole current
let i_pn = @n.xdut.xcore.xea.xmpn1.nsg13_lv_pmos[ids] + @n.xdut.xcore.xea.xmpn2.nsg13_lv_pmos[ids]
meas tran i_ea_pn avg i_pn from=15u to=20u
meas tran i_ea_pb avg @n.xdut.xcore.xea.xmpb.nsg13_lv_pmos[ids] from=15u to=20u
meas tran i_ea_pp avg @n.xdut.xcore.xea.xmpp2.nsg13_lv_pmos[ids] from=15u to=20u
meas tran i_ea_tail avg @n.xdut.xcore.xea.xmt.nsg13_lv_nmos[ids] from=15u to=20u
meas tran i_ea_pt1 avg @n.xdut.xcore.xea.xmpt1.nsg13_lv_pmos[ids] from=15u to=20u
meas tran i_ea_pt2 avg @n.xdut.xcore.xea.xmpt2.nsg13_lv_pmos[ids] from=15u to=20u
meas tran i_ea_pc1 avg @n.xdut.xcore.xea.xmpc1.nsg13_lv_pmos[ids] from=15u to=20u
meas tran i_ea_pc2 avg @n.xdut.xcore.xea.xmpc2.nsg13_lv_pmos[ids] from=15u to=20u
meas tran i_ea_pab avg @n.xdut.xcore.xea.xmpab.nsg13_lv_pmos[ids] from=15u to=20u
meas tran i_ea_dp1 avg @n.xdut.xcore.xea.xmdp1.nsg13_lv_pmos[ids] from=15u to=20u
meas tran i_cpt_ib avg @n.xdut.xcore.xcpt.xmib.nsg13_lv_pmos[ids] from=15u to=20u
meas tran i_cpt_b1 avg @n.xdut.xcore.xcpt.xmb1.nsg13_lv_pmos[ids] from=15u to=20u
meas tran i_cpt_m5 avg @n.xdut.xcore.xcpt.xm5.nsg13_lv_nmos[ids] from=15u to=20u
meas tran i_cpt_m6 avg @n.xdut.xcore.xcpt.xm6.nsg13_lv_pmos[ids] from=15u to=20u
meas tran i_cpt_m7 avg @n.xdut.xcore.xcpt.xm7.nsg13_lv_pmos[ids] from=15u to=20u
meas tran i_cpt_m9 avg @n.xdut.xcore.xcpt.xm9.nsg13_lv_nmos[ids] from=15u to=20u
meas tran i_cpt_s1 avg @n.xdut.xcore.xcpt.xms1.nsg13_lv_pmos[ids] from=15u to=20u
meas tran i_cpt_s3 avg @n.xdut.xcore.xcpt.xms3.nsg13_lv_nmos[ids] from=15u to=20u
meas tran i_cpt_a1 avg @n.xdut.xcore.xcpt.xma1.nsg13_lv_pmos[ids] from=15u to=20u
meas tran i_cpt_a3 avg @n.xdut.xcore.xcpt.xma3.nsg13_lv_nmos[ids] from=15u to=20u
meas tran i_mp avg @n.xdut.xcore.xpass.xmp.nsg13_lv_pmos[ids] from=15u to=20u

* branches as the current budget names them
let iq_ua = -1e6 * i_supply
let ladder_ua = 1e6 * i_ladder
let bias_ua = 1e6 * abs(i_bias_p3 + i_bias_p4 + i_bias_p5 + i_bias_s3)
let ea_ref_ua = 1e6 * abs(i_ea_pr + i_ea_pn + i_ea_pb + i_ea_pp)
let ea_tail_ua = 1e6 * i_ea_tail
let ea_fold_ua = 1e6 * abs(i_ea_pt1 + i_ea_pt2)
let ea_branch_ua = 1e6 * abs(i_ea_pc1 + i_ea_pc2)
let classab_ua = 1e6 * abs(i_ea_pab + i_ea_dp1)
let cpt_ref_ua = 1e6 * abs(i_cpt_ib)
let ib1_ua = 1e6 * abs(i_cpt_b1)
let m5_ua = 1e6 * i_cpt_m5
let m6_ua = 1e6 * abs(i_cpt_m6)
let m9_ua = 1e6 * i_cpt_m9
let m7_ua = 1e6 * abs(i_cpt_m7)
let sink_ref_ua = 1e6 * abs(i_cpt_s1)
let sink_ua = 1e6 * i_cpt_s3
let follow_ua = 1e6 * abs(i_cpt_a1)
let boost_ua = 1e6 * i_cpt_a3
let mp_ua = 1e6 * abs(i_mp)
let vout_v = v(vout)[length(v(vout)) - 1]
echo "composite_iq begin"
print iq_ua ladder_ua bias_ua ea_ref_ua ea_tail_ua ea_fold_ua ea_branch_ua classab_ua
print cpt_ref_ua ib1_ua m5_ua m6_ua m9_ua m7_ua sink_ref_ua sink_ua follow_ua boost_ua mp_ua vout_v
echo "composite_iq end"
.endc
.end
