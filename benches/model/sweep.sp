* sigma-rail model: the whole regulator's VOUT at every trim code, 1 mA, VREF 0.6 V
* Filled in by scripts/model_bench.py. The circuit is that of the trim sweep bench, and
* each code gets an operating point of its own, solved from the start.
.include "{{header}}"
.include "{{netlist}}"
.include "{{top}}"

vin vin 0 1.2
vrefsrc vref_src 0 0.6
rref vref_src vref 10k
cref vref 0 0.5p
ven en_src 0 1.2
ren en_src en 1k
vt4 t4_src 0 0
vt3 t3_src 0 0
vt2 t2_src 0 0
vt1 t1_src 0 0
vt0 t0_src 0 0
rt4 t4_src trim4 1k
rt3 t3_src trim3 1k
rt2 t2_src trim2 1k
rt1 t1_src trim1 1k
rt0 t0_src trim0 1k
xdut vin 0 vref en trim4 trim3 trim2 trim1 trim0 vout sigma_rail
iload vout 0 1m

* Source stepping alone solves each code in about 450 iterations, against 830 for the
* default initial Newton and gmin stepping, and this sweep is most of the bench's time.
.option noopiter gminsteps=0

.control
option temp = 27
let code = 0
while code lt 32
  let bit4 = 1.2 * floor(code / 16)
  let bit3 = 1.2 * (floor(code / 8) - 2 * floor(code / 16))
  let bit2 = 1.2 * (floor(code / 4) - 2 * floor(code / 8))
  let bit1 = 1.2 * (floor(code / 2) - 2 * floor(code / 4))
  let bit0 = 1.2 * (code - 2 * floor(code / 2))
  alter vt4 dc = $&bit4
  alter vt3 dc = $&bit3
  alter vt2 dc = $&bit2
  alter vt1 dc = $&bit1
  alter vt0 dc = $&bit0
  echo model_point $&code
  op
  print v(vout)
  let code = code + 1
end
.endc
.end
