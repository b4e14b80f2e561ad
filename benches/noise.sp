* sigma-rail output noise from 100 Hz to 100 kHz, an estimate from .noise
.include spice/sigma_rail.sp
.include benches/include/code16.sp
.param vref=0.6 iload=0

vin vin 0 dc {vdd} ac 1
vrefsrc vref_src 0 {vref}
rref vref_src vref 10k
cref vref 0 0.5p

ven en_src 0 {vdd}
ren en_src en 1k
xdut vin 0 vref en trim4 trim3 trim2 trim1 trim0 vout sigma_rail
.include benches/include/nodeset_on.sp
* with the bias and the amplifier's reference too: at ss, zero load, the operating point was found
* only by the transient fallback without them (the same line stops kick and load step at ss)
.nodeset v(xdut.xbias.nbias)=0.3 v(xdut.xcore.xea_nb)=0.3 v(xdut.xcore.xea_tail)=0.3
iload vout 0 {iload}

.control
op
noise v(vout) vin dec 20 100 100k

* Density at two points of the sweep, which has 20 points a decade from 100 Hz, so 1 kHz
* and 100 kHz are points of it. A mask with no point divides by zero and voids the run.
setplot noise1
let at_1k = abs(log10(frequency) - 3) lt 0.01
let at_100k = abs(log10(frequency) - 5) lt 0.01
let density_1k_nv = 1e9 * vecmax(at_1k * onoise_spectrum) / vecmax(at_1k)
let density_100k_nv = 1e9 * vecmax(at_100k * onoise_spectrum) / vecmax(at_100k)
print density_1k_nv density_100k_nv
setplot noise2
let vnoise_uvrms = onoise_total * 1e6
print vnoise_uvrms
.endc
.end
