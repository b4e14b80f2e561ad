* enable: EN pin Schmitt trigger and en/enb drivers
.subckt enable VIN VSS en_pin en enb

* Schmitt trigger, output low when the pin is high
XMP1 p1 en_pin VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1  ; twice the NMOS width, thresholds near mid-supply
XMP2 sout en_pin p1 VIN sg13_lv_pmos w=1u l=0.13u ng=1  ; as XMP1
XMP3 p1 sout VSS VIN sg13_lv_pmos w=0.5u l=0.13u ng=1  ; feedback sets the falling threshold
XMN1 n1 en_pin VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; minimum L, no static current at either rail
XMN2 sout en_pin n1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; as XMN1
XMN3 n1 sout VIN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  ; feedback sets the rising threshold

* buffer
XMP4 a sout VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1  ; small first stage, light load on the trigger
XMN4 a sout VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; half the PMOS width for even edges

* enb driver, about 100 fF
XMP5 enb a VIN VIN sg13_lv_pmos w=3u l=0.13u ng=2  ; under 2 ns into 100 fF at ss, 1.08 V
XMN5 enb a VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1  ; half the PMOS width for even edges

* en driver, about 200 fF
XMP6 en enb VIN VIN sg13_lv_pmos w=6u l=0.13u ng=4  ; under 2 ns into 200 fF at ss, 1.08 V
XMN6 en enb VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2  ; half the PMOS width for even edges
.ends enable
