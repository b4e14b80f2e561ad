* core, extracted by Magic
.subckt core VIN VSS inp inn VOUT ib_ea ib_cpt en enb
X0 VSS vgn xcpt_n2 VSS sg13_lv_nmos ad=0.2p w=0.75u l=2u
X1 xcpt_n2 vgn VSS VSS sg13_lv_nmos ad=0.2p w=0.75u l=2u
X2 vgn en cap_cmim l=38u w=38u
X3 vgp vgn cap_cmim l=25u w=25u
X4 gate xcpt_n2 VIN VIN sg13_lv_pmos w=6u l=0.13u
X5 VIN xea_fa gate VIN sg13_lv_pmos w=1u l=0.13u
X6 VOUT vgn cap_cmim l=50u w=50u
Cw0 VIN gate 2.6e-14
Cw1 VIN VSS 5.8e-14
.ends
