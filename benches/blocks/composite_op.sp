* composite stage small-signal values at one load point, for scripts/composite_table.py
.include spice/sigma_rail.sp
.include benches/include/sources.sp
.include benches/include/code16.sp
.param vref=0.6 iload=1e-3 cload=0

ven en_src 0 {vdd}
ren en_src en 1k
xdut vin 0 vref en trim4 trim3 trim2 trim1 trim0 vout sigma_rail

* the AC unit on the load only serves the divider and gain readings below
iload vout 0 dc {iload} ac 1
cl vout 0 {cload + 1f}

.control
op

* load point
let iload = @iload[dc]
let cload = @cl[capacitance] - 1e-15
let vin = v(vin)
let vout = v(vout)
let vgate = v(xdut.xcore.gate)
let vn2 = v(xdut.xcore.xcpt.n2)
let vgn = v(xdut.xcore.vgn)
let vgp = v(xdut.xcore.vgp)

* error amplifier
let gm1 = @n.xdut.xcore.xea.xm1.nsg13_lv_nmos[gm]
let ids1 = @n.xdut.xcore.xea.xm1.nsg13_lv_nmos[ids]

* R1 from the cascoded branches that meet at vgn and vgp
let gds_pt2 = @n.xdut.xcore.xea.xmpt2.nsg13_lv_pmos[gds]
let gds_m2 = @n.xdut.xcore.xea.xm2.nsg13_lv_nmos[gds]
let gm_pc2 = @n.xdut.xcore.xea.xmpc2.nsg13_lv_pmos[gm]
let gds_pc2 = @n.xdut.xcore.xea.xmpc2.nsg13_lv_pmos[gds]
let gds_nm2 = @n.xdut.xcore.xea.xmnm2.nsg13_lv_nmos[gds]
let gm_nc2 = @n.xdut.xcore.xea.xmnc2.nsg13_lv_nmos[gm]
let gds_nc2 = @n.xdut.xcore.xea.xmnc2.nsg13_lv_nmos[gds]
let rs_up = 1 / (gds_pt2 + gds_m2)
let r_up = (1 + gm_pc2 * rs_up) / gds_pc2 + rs_up
let rs_dn = 1 / gds_nm2
let r_dn = (1 + gm_nc2 * rs_dn) / gds_nc2 + rs_dn
let r1 = r_up * r_dn / (r_up + r_dn)

* embedded gain stage
let gm5 = @n.xdut.xcore.xcpt.xm5.nsg13_lv_nmos[gm]
let gds5 = @n.xdut.xcore.xcpt.xm5.nsg13_lv_nmos[gds]
let ids5 = @n.xdut.xcore.xcpt.xm5.nsg13_lv_nmos[ids]
let gds_b1 = @n.xdut.xcore.xcpt.xmb1.nsg13_lv_pmos[gds]
let ids_b1 = abs(@n.xdut.xcore.xcpt.xmb1.nsg13_lv_pmos[ids])
let r2 = 1 / (gds5 + gds_b1)
let gm6 = @n.xdut.xcore.xcpt.xm6.nsg13_lv_pmos[gm]
let gds6 = @n.xdut.xcore.xcpt.xm6.nsg13_lv_pmos[gds]
let ids6 = abs(@n.xdut.xcore.xcpt.xm6.nsg13_lv_pmos[ids])
let gm7 = @n.xdut.xcore.xcpt.xm7.nsg13_lv_pmos[gm]
let ids7 = abs(@n.xdut.xcore.xcpt.xm7.nsg13_lv_pmos[ids])
let gm8 = @n.xdut.xcore.xcpt.xm8.nsg13_lv_nmos[gm]
let ids8 = @n.xdut.xcore.xcpt.xm8.nsg13_lv_nmos[ids]
let gm9 = @n.xdut.xcore.xcpt.xm9.nsg13_lv_nmos[gm]
let gds9 = @n.xdut.xcore.xcpt.xm9.nsg13_lv_nmos[gds]
let ids9 = @n.xdut.xcore.xcpt.xm9.nsg13_lv_nmos[ids]
let mirror = gm9 / gm8
let rz = @n.xdut.xcore.xcpt.xrz1.nr1[r_ac] + @n.xdut.xcore.xcpt.xrz2.nr1[r_ac] + @n.xdut.xcore.xcpt.xrz3.nr1[r_ac] + @n.xdut.xcore.xcpt.xrz4.nr1[r_ac]
let cz = @c.xdut.xcore.xcpt.xcz.c1[capacitance]

* node 2: M5 and Ib1 drains, the disable switch, M6's gate
let c2_m5 = @n.xdut.xcore.xcpt.xm5.nsg13_lv_nmos[cjd] + @n.xdut.xcore.xcpt.xm5.nsg13_lv_nmos[cgdol] + abs(@n.xdut.xcore.xcpt.xm5.nsg13_lv_nmos[cdd])
let c2_b1 = @n.xdut.xcore.xcpt.xmb1.nsg13_lv_pmos[cjd] + @n.xdut.xcore.xcpt.xmb1.nsg13_lv_pmos[cgdol] + abs(@n.xdut.xcore.xcpt.xmb1.nsg13_lv_pmos[cdd])
let c2_sd2 = @n.xdut.xcore.xcpt.xsd2.nsg13_lv_pmos[cjd] + @n.xdut.xcore.xcpt.xsd2.nsg13_lv_pmos[cgdol]
let c2_m6 = @n.xdut.xcore.xcpt.xm6.nsg13_lv_pmos[cgg] + @n.xdut.xcore.xcpt.xm6.nsg13_lv_pmos[cgsol] + @n.xdut.xcore.xcpt.xm6.nsg13_lv_pmos[cgdol]
let c2 = c2_m5 + c2_b1 + c2_sd2 + c2_m6

* mirror node n8: M7's drain, M8 as a diode, M9's gate, the disable switch
let c8_m7 = @n.xdut.xcore.xcpt.xm7.nsg13_lv_pmos[cjd] + @n.xdut.xcore.xcpt.xm7.nsg13_lv_pmos[cgdol] + abs(@n.xdut.xcore.xcpt.xm7.nsg13_lv_pmos[cdd])
let c8_m8 = @n.xdut.xcore.xcpt.xm8.nsg13_lv_nmos[cjd] + @n.xdut.xcore.xcpt.xm8.nsg13_lv_nmos[cgg] + @n.xdut.xcore.xcpt.xm8.nsg13_lv_nmos[cgsol]
let c8_m9 = @n.xdut.xcore.xcpt.xm9.nsg13_lv_nmos[cgg] + @n.xdut.xcore.xcpt.xm9.nsg13_lv_nmos[cgsol] + @n.xdut.xcore.xcpt.xm9.nsg13_lv_nmos[cgdol]
let c8_sd4 = @n.xdut.xcore.xcpt.xsd4.nsg13_lv_nmos[cjd] + @n.xdut.xcore.xcpt.xsd4.nsg13_lv_nmos[cgdol]
let c8 = c8_m7 + c8_m8 + c8_m9 + c8_sd4

* pass device; cgg leaves out the overlaps, so they are added here
let gmp = @n.xdut.xcore.xpass.xmp.nsg13_lv_pmos[gm]
let gdsp = @n.xdut.xcore.xpass.xmp.nsg13_lv_pmos[gds]
let idsp = abs(@n.xdut.xcore.xpass.xmp.nsg13_lv_pmos[ids])
let cgg_mp = @n.xdut.xcore.xpass.xmp.nsg13_lv_pmos[cgg] + @n.xdut.xcore.xpass.xmp.nsg13_lv_pmos[cgsol] + @n.xdut.xcore.xpass.xmp.nsg13_lv_pmos[cgdol]
* xcg lies in parallel with MP's gate-drain capacitance, so it joins that term
let cxg = @c.xdut.xcore.xcpt.xcg.c1[capacitance]
let cgd_mp = abs(@n.xdut.xcore.xpass.xmp.nsg13_lv_pmos[cgd]) + @n.xdut.xcore.xpass.xmp.nsg13_lv_pmos[cgdol] + cxg

* rest of the pass gate: M6 and M9 drains, the disable switch
let cg_m6 = @n.xdut.xcore.xcpt.xm6.nsg13_lv_pmos[cjd] + @n.xdut.xcore.xcpt.xm6.nsg13_lv_pmos[cgdol]
let cg_m9 = @n.xdut.xcore.xcpt.xm9.nsg13_lv_nmos[cjd] + @n.xdut.xcore.xcpt.xm9.nsg13_lv_nmos[cgdol]
let cg_sd3 = @n.xdut.xcore.xcpt.xsd3.nsg13_lv_pmos[cjd] + @n.xdut.xcore.xcpt.xsd3.nsg13_lv_pmos[cgdol]
let cgate_drv = cg_m6 + cg_m9 + cg_sd3

* capacitors as drawn at this corner
let cm = @c.xdut.xcore.xcpt.xcm.c1[capacitance]
let cgp = @c.xdut.xcore.xcpt.xcgp.c1[capacitance]
let cout = @c.xdut.xcore.xpass.xcout.c1[capacitance]
let cff = @c.xdut.xladder.xcff.c1[capacitance]

* output node: load, Cout, the ladder's feed-forward cap, the 100 fF wire, MP's drain
let cdrain_mp = @n.xdut.xcore.xpass.xmp.nsg13_lv_pmos[cjd]
let cl = cload + cout + cff + 100e-15 + cdrain_mp
let rl = vout / idsp

echo "composite_op begin"
print iload cload vin vout vgate vn2 vgn vgp
print gm1 ids1 r1
print gm5 gds5 ids5 ids_b1 gds_b1 r2 rz cz
print gm6 gds6 ids6 gm7 ids7 gm8 ids8 gm9 gds9 ids9 mirror c8
print gmp gdsp idsp rl
print cgg_mp cgd_mp cgate_drv c2 cm cgp cout cff cdrain_mp cl
echo "composite_op end"

* vgn over VOUT and the gate over vgn, closed loop, driven from the load
ac dec 20 10k 2g
let k_vgn = mag(v(xdut.xcore.vgn) / v(vout))
let a_gate = mag(v(xdut.xcore.gate) / v(xdut.xcore.vgn))
let vgp_ratio = mag(v(xdut.xcore.vgp) / v(xdut.xcore.vgn))
meas ac a_e_100k find a_gate at=100k
meas ac vgp_ratio_100k find vgp_ratio at=100k
meas ac k_vgn_100meg find k_vgn at=100meg
meas ac k_vgn_350meg find k_vgn at=350meg
meas ac a_gate_350meg find a_gate at=350meg
echo "composite_ac begin"
print a_e_100k vgp_ratio_100k k_vgn_100meg k_vgn_350meg a_gate_350meg
echo "composite_ac end"
.endc
.end
