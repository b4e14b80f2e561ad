* sigma-rail model: output noise of the loop with its ladder at code 16, 1 mA, at the corner
* Filled in by scripts/model_bench.py. The reference comes through the bench's 10 kOhm.
.include "{{header}}"
.include "{{netlist}}"

vin vin 0 {vdd}
vrefsrc vref_src 0 dc 0.6 ac 1
rref vref_src vref 10k
cref vref 0 0.5p
xbias vin 0 vin 0 ib_ea ib_cpt bias
xcore vin 0 vfb vref vout ib_ea ib_cpt vin 0 core
{{ladder}}
iload vout 0 1m

* source stepping, as in the loop deck
.option noopiter gminsteps=0

.control
op
noise v(vout) vrefsrc dec 10 100 100k
setplot noise1
wrdata {{spectrum}} onoise_spectrum
.endc
.end
