* sigma-rail core: error amplifier and composite power transistor
.subckt core VIN VSS inp inn VOUT ib_ea ib_cpt en enb
xea VIN VSS inp inn vgn vgp ib_ea en enb gate ib_cpt sa ea
xcpt VIN VSS vgn vgp gate VOUT ib_cpt ib_ea en enb cpt
xpass VIN VSS gate VOUT pass
.ends core
