* sigma-rail model: error amplifier and composite stage with ideal feedback
* Filled in by scripts/model_bench.py. Bias and core are wired as in the top level, with
* the ladder replaced by an ideal divider at code 16 and a resistor that draws its current.
.include "{{header}}"
.include "{{netlist}}"

* Source stepping alone finds these operating points in about half the iterations of
* gmin stepping, and CI time is short.
.option noopiter gminsteps=0

vin vin 0 1.2
vref ref 0 0.6
xbias vin 0 vin 0 ib_ea ib_cpt bias
xcore vin 0 fb ref out ib_ea ib_cpt vin 0 core
efb fb 0 out 0 {{beta}}
rladder out 0 {{ladder_ohm}}
iload out 0 1m

.control
{{analyses}}
.endc
.end
