* sigma-rail push-pull composite power transistor
.subckt cpt VIN VSS vgn vgp gate VOUT ib_cpt ib_ea en enb

* Ib1 into node 2, mirrored 1:3 from the bias sink
xmib ib_cpt ib_cpt VIN VIN sg13_lv_pmos w=1u l=2u ng=1         ; long L for mirror accuracy at 0.1 V headroom
xmb1 n2 ib_cpt VIN VIN sg13_lv_pmos w=3u l=2u ng=3             ; 3 uA, three fingers of the diode's size

* embedded gain stage
xm5 n2 vgn VSS VSS sg13_lv_nmos w=1.5u l=2u ng=2               ; long L holds Vgs5 >= 0.25 V at ff 85 C, matches the class-AB diode
xm6 gate n2 VIN VIN sg13_lv_pmos w=6u l=0.13u ng=1             ; short L for gm6 and a fast pass-gate pole; 6 um pulls the gate up fast enough after a 10-to-0 mA step
* Rz: rppd at the gate end, rhigh at node 2
* At 10 mA M5 starves and node 2 sits Ib1 times Rz above the gate, which holds M6 off. Ib1
* follows the rppd bias, and rppd moves far less than rhigh over the resistor corners and with
* temperature, so half of Rz is rppd. More rppd would put its capacitance to the substrate in
* the shunt path, and the inner loop rings.
xrz1 gate rz1 VSS rppd w=0.5u l=35u b=0                        ; 54 kOhm of rppd in three segments
xrz2 rz1 rz2 VSS rppd w=0.5u l=35u b=0
xrz3 rz2 rzm VSS rppd w=0.5u l=35u b=0
xrz4 rzm n2 VSS rhigh w=0.5u l=18u b=0                         ; 59 kOhm of rhigh, 112 kOhm in all at tt
xcz n2 gate cap_cmim w=3.5u l=3.5u                             ; 18 fF across Rz: node 2 follows the gate above the inner crossover, which damps the inner loop at 1 mA; more slows the load step at ss, 85 C

* signal-dependent sink
xm7 n8 vgp VIN VIN sg13_lv_pmos w=8u l=0.5u ng=2               ; Vgs5 + Vsg7 <= 0.9 V at ss -40 C 1.08 V, matches the class-AB diode
xm8 n8 n8 VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1                ; mirror input
xm9 gate n8 VSS VSS sg13_lv_nmos w=5u l=0.5u ng=5              ; 1:5, 10 uA standing, tens of uA in a load step

* gate coupling: vgp follows vgn above the floating pair's pole (about 30 MHz),
* else the pull path lags and the inner loop rings near 50 MHz at 10 mA into 100 pF
xcgp vgp vgn cap_cmim w=25u l=25u                               ; 0.94 pF

* standing sink on VOUT that grows with temperature
* The short-channel copy of a long-channel diode carries about 2.4 uA at 27 C and several
* times that at 85 C, where MP's gm at zero load is lowest, so the output pair stays above
* the crossover at zero load into 100 pF.
xms1 ns ib_cpt VIN VIN sg13_lv_pmos w=1u l=2u ng=1             ; 1 uA copy of the bias
xms2 ns ns VSS VSS sg13_lv_nmos w=1u l=2u ng=1                 ; long L, low threshold
xms3 VOUT ns VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1            ; about 2.4 uA at tt 27 C; the low zero-load gain-bandwidth leaves it only the hot margin

* compensation
xcvg vgn VSS cap_cmim w=38u l=38u                              ; 2.17 pF; holds vgn's share of a VOUT swing through Cm near 0.6, which with xcg ends the inner loop's limit cycle
xcx VOUT vgp cap_cmim w=25u l=25u                              ; 0.94 pF: a fall of VOUT pulls vgp down at once, so M7 and M9 pull the gate down in the first tens of ns of a load step
xcg VOUT gate cap_cmim w=17u l=17u                             ; 0.43 pF local feedback around MP: damps the inner loop at 1 mA and 0 pF, so xcvg can be smaller and the load step faster
xcm VOUT vgn cap_cmim w=50u l=50u                              ; 3.75 pF Miller: GBW 0.6 to 1.3 MHz at zero load, 2 to 12 MHz at 10 mA, where the amplifier's bias has grown

* load-following amplifier bias
* A small copy of MP's current adds to the error amplifier's reference sink, so the tail and
* folding currents, and with them the gain-bandwidth, grow with the load. At zero load the
* copy is nil, so the amplifier runs at its low standing current there.
xma1 na gate VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1          ; 1/1000 of MP, about 10 uA at 10 mA
xma2 na na VSS VSS sg13_lv_nmos w=3u l=0.5u ng=3               ; 3:1 down onto ib_ea, short for a fast mirror
xma3 ib_ea na VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1

* wake kick
* The error amplifier's xck lifts vgn to about M5's threshold when EN rises, before the bias is
* up, so the Miller loop holds the pass gate from the start of the wake. The same step reaches
* VOUT through Cm; xcw takes most of it back with enb's falling edge.
xcw VOUT enb cap_cmim w=25u l=25u                              ; 0.94 pF, about 0.7 of Cm times the vgn kick over VIN

* disabled: gate and node 2 to VIN, sink off
xsd1 ib_cpt en VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1
xsd2 n2 en VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1
xsd3 gate en VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1            ; wide to hold the gate within 10 mV of VIN
xsd4 n8 enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xsd5 ns enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends cpt

* pass device and the output capacitor under it, a leaf of its own so that
* the pass gate is a net of core, where a loop break can reach it
.subckt pass VIN VSS gate VOUT
xmp VOUT gate VIN VIN sg13_lv_pmos w=500u l=0.13u ng=100       ; 100 fingers of 5 um, 10 mA at 180 mV dropout
xcout VOUT VSS cap_cmim w=134u l=134u                          ; 26.6 pF for the inner loop at zero load and 0 pF; 134 um so that its four units cover the transistor rows
.ends pass
