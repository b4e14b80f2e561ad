* core with two blocks, for the flattening test
.subckt core VIN VSS inp inn VOUT ib_ea ib_cpt en enb
xea VIN VSS vgn en ea
xcpt VIN VSS vgn gate en cpt
.ends core
.subckt ea VIN VSS out en
XMGA gate_pin fa VIN VIN sg13_lv_pmos w=1u l=0.13u $ fa detector
XMT tail en VSS VSS sg13_lv_nmos w=10u l=2u ng=5
.ends ea
.subckt cpt VIN VSS vgn gate en
xm5 n2 vgn VSS VSS sg13_lv_nmos w=1.5u l=2u ng=2 ; two fingers
xm6 gate n2 VIN VIN sg13_lv_pmos w=6u l=0.13u
xcvg vgn en cap_cmim w=38u l=38u
+ m=1
.ends cpt
.subckt pass VIN VSS gate VOUT
xmp VOUT gate VIN VIN sg13_lv_pmos w=500u l=0.13u ng=100
.ends pass
