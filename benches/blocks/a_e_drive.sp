* the gate over vgn at 100 kHz with the loop closed, driven from the load and from the supply
.include spice/sigma_rail.sp
.include benches/include/sources.sp
.include benches/include/code16.sp
.param vref=0.6 iload=1e-2 cload=1e-10

ven en_src 0 {vdd}
ren en_src en 1k
xdut vin 0 vref en trim4 trim3 trim2 trim1 trim0 vout sigma_rail

* the composite sweep's drive, an AC current in the load
iload vout 0 dc {iload} ac 1
cl vout 0 {cload + 1f}

.control
ac lin 1 100k 100k
let a_e_load = mag(v(xdut.xcore.gate) / v(xdut.xcore.vgn))
let vgp_vgn_load = mag(v(xdut.xcore.vgp) / v(xdut.xcore.vgn))
let fa_vgn_load = mag(v(xdut.xcore.xea_fa) / v(xdut.xcore.vgn))

* the supply; the gate is taken against VIN, because MP sees its gate-source voltage
alter iload ac = 0
alter vin ac = 1
ac lin 1 100k 100k
let a_e_vin = mag((v(xdut.xcore.gate) - v(vin)) / v(xdut.xcore.vgn))
let vgp_vgn_vin = mag((v(xdut.xcore.vgp) - v(vin)) / v(xdut.xcore.vgn))
echo "a_e_drive begin"
print ac1.a_e_load ac1.vgp_vgn_load ac1.fa_vgn_load a_e_vin vgp_vgn_vin
echo "a_e_drive end"
.endc
.end
