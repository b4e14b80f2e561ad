* a small netlist for scripts/iq_sensitivity.py: two blocks it steps, one it leaves alone
.subckt core VIN VSS a b
X1 a b VSS VSS sg13_lv_nmos w=2u l=2u pre_layout=0
X2 a a VIN VIN sg13_lv_pmos ad=0.4p w=4u
+ l=1u pre_layout=0
R1 a b 1k
.ends core
.subckt bias VIN VSS n
XMN1 n n VSS VSS sg13_lv_nmos w=4u l=4u ng=1  ; unit
.ends bias
.subckt sg13g2_inv_1 Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends sg13g2_inv_1
