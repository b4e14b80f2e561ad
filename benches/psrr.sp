* sigma-rail supply rejection at 100 kHz and 10 mA
.include spice/sigma_rail.sp
.param vref=0.6 iload=10m cload=0

vin vin 0 dc {vdd} ac 1
vrefsrc vref_src 0 {vref}
rref vref_src vref 10k
cref vref 0 0.5p
.include benches/include/code16.sp
ven en_src 0 {vdd}
ren en_src en 1k
xdut vin 0 vref en trim4 trim3 trim2 trim1 trim0 vout sigma_rail
iload vout 0 {iload}
cl vout 0 {cload + 1f}

.control
ac dec 20 1k 10meg
let rejection = db(v(vout))
* the curve for the datasheet, in this run's folder
wrdata psrr_curve.txt rejection
meas ac psrr_db find rejection at=100k
meas ac psrr_1k_db find rejection at=1k
meas ac psrr_1meg_db find rejection at=1meg
.endc
.end
