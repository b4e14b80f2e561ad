* sigma-rail loop gain at the error amplifier's input, Tian's method
.include benches/include/sigma_rail_open.sp
.include benches/include/sources.sp
.include benches/include/code16.sp
.param vref=0.6 iload=1e-3 cload=0

ven en_src 0 {vdd}
ren en_src en 1k
xdut vin 0 vref en trim4 trim3 trim2 trim1 trim0 vout vfb inp sigma_rail_open
* levels in regulation, with the loop's own vfb and inp and with the gate, vgp and node 2 of the
* composite stage set from VIN as they sit at zero load. The zero-load operating points hang on
* nodes that only leakage sets (doc/failures/operating-point-fallback.rst): of the zero-load
* runs, these levels left two to ngspice's transient fallback in a test of the operating point
* alone, the fixed levels of benches/include/nodeset_on.sp with node 2 four.
.nodeset v(vout)=0.9 v(vfb)=0.6 v(inp)=0.6 v(xdut.xcore.vgn)=0.45 v(xdut.xcore.vgp)={vdd-0.37}
+ v(xdut.xcore.gate)={vdd-0.28} v(xdut.xcore.xcpt_n2)={vdd-0.49}

* probe: voltage injection from vfb to inp, current injection into vfb
vprobe vfb inp dc 0 ac 1
iprobe 0 vfb dc 0 ac 0

iload vout 0 {iload}
cl vout 0 {cload + 1f}

* The operating point alone at 1e-3: with sign-off's 1e-4 the op of some cold, slow points and
* mismatch samples ends in 'timestep too small' after gmin and source stepping.
.options reltol=1e-3

.control
* voltage injection first, then current injection: the probes change by alter,
* so the circuit is loaded once
ac dec 40 1k 1g
let tv = -v(vfb) / v(inp)
let a_e = mag(v(xdut.xcore.gate) / v(xdut.xcore.vgn))
meas ac a_e_mag find a_e at=100k
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1k 1g
let iy = vprobe#branch
let ti_ratio = (1 - iy) / iy
let loop = (ac1.tv * ti_ratio - 1) / (ac1.tv + ti_ratio + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * unwrap(cph(loop))
meas ac gbw_hz when loop_db=0 fall=1
meas ac phase_at_gbw find loop_deg at=gbw_hz
meas ac dc_gain_db find loop_db at=1k
let pm_deg = 180 + phase_at_gbw
let gbw_mhz = gbw_hz / 1e6
print pm_deg gbw_mhz dc_gain_db ac1.a_e_mag
.endc
.end
