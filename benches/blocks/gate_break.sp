* sigma-rail loop gain at the pass gate, Tian's method
* The top level and core are wired here again, with the probe between cpt's gate output and MP's gate,
* so the outer loop through the error amplifier and the inner loop through Cm are both cut.
.include benches/include/sources.sp
.include benches/include/code16.sp
.param vref=0.6 iload=1e-3 cload=0 ti=0

ven en_src 0 {vdd}
ren en_src en 1k

xenable vin 0 en ena enb enable
xbias vin 0 ena enb ib_ea ib_cpt bias
xea vin 0 vfb vref vgn vgp ib_ea ena enb gate_drv ib_cpt sa ea
xcpt vin 0 vgn vgp gate_drv vout ib_cpt ib_ea ena enb cpt
xpass vin 0 gate vout pass
xdecoder vin 0 ena trim4 trim3 trim2 trim1 trim0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 sel_n8 sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15 sel_n16 sel_n17 sel_n18 sel_n19 sel_n20 sel_n21 sel_n22 sel_n23 sel_n24 sel_n25 sel_n26 sel_n27 sel_n28 sel_n29 sel_n30 sel_n31 trim_decoder
xladder vin 0 vout vfb ena sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 sel_n8 sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15 sel_n16 sel_n17 sel_n18 sel_n19 sel_n20 sel_n21 sel_n22 sel_n23 sel_n24 sel_n25 sel_n26 sel_n27 sel_n28 sel_n29 sel_n30 sel_n31 ladder
cw_vfb vfb 0 10f ; ladder to ea input, kept short
cw_ib_ea ib_ea 0 15f ; bias to ea, 150 um
cw_ib_cpt ib_cpt 0 15f ; bias to cpt, 150 um
cw_ena ena 0 40f ; to every block
cw_enb enb 0 30f ; to bias, ea and cpt
cw_vout vout 0 100f ; core to ladder and pin, wide Metal3
cw_sel0 sel0 0 5f
cw_sel_n0 sel_n0 0 5f
cw_sel1 sel1 0 5f
cw_sel_n1 sel_n1 0 5f
cw_sel2 sel2 0 5f
cw_sel_n2 sel_n2 0 5f
cw_sel3 sel3 0 5f
cw_sel_n3 sel_n3 0 5f
cw_sel4 sel4 0 5f
cw_sel_n4 sel_n4 0 5f
cw_sel5 sel5 0 5f
cw_sel_n5 sel_n5 0 5f
cw_sel6 sel6 0 5f
cw_sel_n6 sel_n6 0 5f
cw_sel7 sel7 0 5f
cw_sel_n7 sel_n7 0 5f
cw_sel8 sel8 0 5f
cw_sel_n8 sel_n8 0 5f
cw_sel9 sel9 0 5f
cw_sel_n9 sel_n9 0 5f
cw_sel10 sel10 0 5f
cw_sel_n10 sel_n10 0 5f
cw_sel11 sel11 0 5f
cw_sel_n11 sel_n11 0 5f
cw_sel12 sel12 0 5f
cw_sel_n12 sel_n12 0 5f
cw_sel13 sel13 0 5f
cw_sel_n13 sel_n13 0 5f
cw_sel14 sel14 0 5f
cw_sel_n14 sel_n14 0 5f
cw_sel15 sel15 0 5f
cw_sel_n15 sel_n15 0 5f
cw_sel16 sel16 0 5f
cw_sel_n16 sel_n16 0 5f
cw_sel17 sel17 0 5f
cw_sel_n17 sel_n17 0 5f
cw_sel18 sel18 0 5f
cw_sel_n18 sel_n18 0 5f
cw_sel19 sel19 0 5f
cw_sel_n19 sel_n19 0 5f
cw_sel20 sel20 0 5f
cw_sel_n20 sel_n20 0 5f
cw_sel21 sel21 0 5f
cw_sel_n21 sel_n21 0 5f
cw_sel22 sel22 0 5f
cw_sel_n22 sel_n22 0 5f
cw_sel23 sel23 0 5f
cw_sel_n23 sel_n23 0 5f
cw_sel24 sel24 0 5f
cw_sel_n24 sel_n24 0 5f
cw_sel25 sel25 0 5f
cw_sel_n25 sel_n25 0 5f
cw_sel26 sel26 0 5f
cw_sel_n26 sel_n26 0 5f
cw_sel27 sel27 0 5f
cw_sel_n27 sel_n27 0 5f
cw_sel28 sel28 0 5f
cw_sel_n28 sel_n28 0 5f
cw_sel29 sel29 0 5f
cw_sel_n29 sel_n29 0 5f
cw_sel30 sel30 0 5f
cw_sel_n30 sel_n30 0 5f
cw_sel31 sel31 0 5f
cw_sel_n31 sel_n31 0 5f

* probe: voltage injection from gate_drv to gate, current injection into gate_drv
vprobe gate_drv gate dc 0 ac {1 - ti}
iprobe 0 gate_drv dc 0 ac {ti}

iload vout 0 {iload}
cl vout 0 {cload + 1f}

.control
op
let iload = @iload[dc]
let cload = @cl[capacitance] - 1e-15
alterparam ti=0
reset
ac dec 40 1k 10g
let tv = -v(gate_drv) / v(gate)
alterparam ti=1
reset
ac dec 40 1k 10g
let iy = vprobe#branch
let ti_ratio = (1 - iy) / iy
let loop = (ac1.tv * ti_ratio - 1) / (ac1.tv + ti_ratio + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * unwrap(cph(loop))
let iload = op1.iload
let cload = op1.cload
let vout = op1.v(vout)
let vgate = op1.v(gate)
meas ac dc_gain_db find loop_db at=1k
meas ac phase_1k find loop_deg at=1k

* The inner loop can hold the gain above 0 dB well past the outer crossover,
* so both the first and the last fall through 0 dB are kept.
meas ac gbw1_hz when loop_db=0 fall=1
meas ac phase1 find loop_deg at=gbw1_hz
meas ac gbw_hz when loop_db=0 fall=last
meas ac phase find loop_deg at=gbw_hz
let gate_gbw1_mhz = gbw1_hz / 1e6
let gate_pm1_deg = 180 + phase1
let gate_gbw_mhz = gbw_hz / 1e6
let gate_pm_deg = 180 + phase
while gate_pm1_deg > 180
  let gate_pm1_deg = gate_pm1_deg - 360
end
while gate_pm1_deg <= -180
  let gate_pm1_deg = gate_pm1_deg + 360
end
while gate_pm_deg > 180
  let gate_pm_deg = gate_pm_deg - 360
end
while gate_pm_deg <= -180
  let gate_pm_deg = gate_pm_deg + 360
end
echo "gate_break begin"
print iload cload vout vgate dc_gain_db gate_gbw1_mhz gate_pm1_deg gate_gbw_mhz gate_pm_deg
echo "gate_break end"
.endc
.end
