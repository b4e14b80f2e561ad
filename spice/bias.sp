* bias: constant-gm reference with self-disabling start-up and power-down
.subckt bias VIN VSS en enb ib_ea ib_cpt

* core
XMN1 nbias nbias VSS VSS sg13_lv_nmos w=4u l=4u ng=1  ; unit; 16 um2: the current moves 2 % a mV of XMN1-XMN2 offset (n*UT*ln K = 47 mV)
XMN2 pbias nbias nres VSS sg13_lv_nmos w=16u l=4u ng=4  ; four units, K = 4 sets I = n*UT*ln(K)/R
XR1 nres VSS VSS rppd w=0.5u l=15u b=7  ; about 64 kOhm for 1 uA at tt
XMP3 pbias pbias VIN VIN sg13_lv_pmos w=4u l=4u ng=1  ; 1:1 mirror, long L for supply rejection, 16 um2 for matching
XMP4 nbias pbias VIN VIN sg13_lv_pmos w=4u l=4u ng=1  ; matched to XMP3

* cascode bias
XMP5 vcas pbias VIN VIN sg13_lv_pmos w=2u l=4u ng=1  ; half the core current, XMP3's length
XMC vcas vcas VSS VSS sg13_lv_nmos w=0.3u l=12u ng=1  ; weak diode, leaves 0.15 to 0.3 V under the cascodes

* output sinks
XMO1 sea nbias VSS VSS sg13_lv_nmos w=4u l=4u ng=1  ; copy of XMN1; its offset is every amplifier current's
XMO1C ib_ea vcas sea VSS sg13_lv_nmos w=2u l=1u ng=1  ; cascode, flat to 2 % down to 0.35 V
XMO2 scpt nbias VSS VSS sg13_lv_nmos w=4u l=4u ng=1  ; copy of XMN1
XMO2C ib_cpt vcas scpt VSS sg13_lv_nmos w=2u l=1u ng=1  ; cascode

* start-up
* Node kick is held low while disabled. After en rises XMS2 injects into nbias until the
* core current, copied by XMS3, lifts kick to VIN. Nothing flows in the branch after that.
XMS1 inj enb VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1  ; series switch, off while disabled
XMS2 nbias kick inj VIN sg13_lv_pmos w=0.15u l=1u ng=1  ; weak kick of a few uA
XMS3 kick pbias VIN VIN sg13_lv_pmos w=2u l=4u ng=1  ; half the core current, which ends the kick
XMS4 kick enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; reset while disabled
XCK VSS kick VSS VSS sg13_lv_nmos w=2u l=2u ng=1  ; gate cap holds kick low against coupling while VIN ramps

* power-down
XMD1 pbias en VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1  ; parks the PMOS mirror at VIN
XMD2 nbias enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; parks the NMOS mirror and sinks at VSS
.ends bias
