# sigma-rail

sigma-rail is a capacitorless low-dropout regulator, a hard macro for the analog front end
of a duty-cycled sensor chip, in IHP SG13G2 on sg13_lv devices. It delivers 0.9 V at up to
10 mA from VIN of 1.08 to 1.32 V over -40 to 85 C, with no capacitor outside the macro, is
trimmed by a 5-bit code and wakes from EN in a few microseconds.

The loop is a folded-cascode error amplifier driving a push-pull composite power transistor
(Chong, *Design of High Performance Low-Dropout Regulators for On-Chip Applications*, 2014,
Section 4.3). The composite stage keeps the amplifier's high-impedance node apart from the
large gate of the pass device, so a Miller capacitor of 3.75 pF compensates the loop from zero
load to 10 mA. A 2.17 pF capacitor from the amplifier's output to ground and 0.43 pF from VOUT
to the pass gate keep the stage's inner loop through the Miller capacitor off its limit cycle.
The stage's shunt resistor Rz is rppd at the pass gate's end and rhigh at the stage's inner
node, with 18 fF across it, so that it moves less over the resistor corners and temperature
than rhigh alone, against the rppd-set bias current that it works with
(doc/failures/load-step-passives.rst).
The error amplifier runs at a low tail current at zero load, where a low gain-bandwidth holds
the margin, and a small copy of the pass device's current raises its bias with the load. A
small standing sink on VOUT that grows with temperature adds to the zero-load margin when hot
(doc/failures, doc/composite_analysis.rst). A 0.94 pF capacitor from VOUT to the pull path's
gate vgp lets the pull path act on the first edge of a load step. At wake-up a capacitor
charged to VIN while the regulator is disabled shares its charge with the amplifier's output,
lifting it to M5's threshold, while vgp is held at VIN until that kick has settled, and a slew
boost is open for a 3 us window, so VOUT ramps under the loop's control. No loop capacitor has
a VIN-level plate in regulation. A detector on the amplifier's folding node brings the pass
gate back when VIN returns from dropout; its lift of vgp has its supply switched by a
comparator on the folding cascode's current, so it is off in regulation at every load
(doc/wake_dropout.rst, doc/failures/detector-comparator.rst).

```
   VREF ──(10 kOhm bench source)──┐ INN
                                  ▼
  EN ─► enable ─► ena, enb   ┌──── ea ────┐ vgn, vgp ┌──────────── cpt ────────────┐
                  │          │ folded     │─────────►│ M5/M7 ─► node 2 ─Rz─ gate ─► MP ├──► VOUT
                  ├─► bias ─►│ cascode,   │          │ M6 push, M7-M9 pull, Cm     │     │
                  │ ib_ea,   │ class-AB   │          └─────────────────────────────┘     │
                  │ ib_cpt   └────────────┘                                              │
                  │               ▲ INP = vfb                                            │
  TRIM[4:0] ─► trim_decoder ─► sel, sel_n ─► ladder (rppd string, 32 TG taps) ◄──────────┘
```

| Block | File | Function |
|---|---|---|
| bias | spice/bias.sp | constant-gm reference with rppd, start-up that turns itself off, power-down |
| ea | spice/ea.sp | folded-cascode error amplifier, NMOS input pair, translinear class-AB output control, wake kick and slew boost, dropout detector with its comparator |
| cpt | spice/cpt.sp | push-pull composite power transistor, Miller capacitor, hot standing sink, load-following amplifier bias; leaf pass: pass device and 25 pF on VOUT |
| core | spice/core.sp | ea and cpt together, the cell to be drawn |
| ladder | spice/ladder.sp | 90 kOhm rppd string, 32 transmission-gate taps, foot switch, feed-forward capacitor |
| enable | spice/enable.sp | Schmitt-trigger input buffer for EN |
| trim_decoder | rtl/trim_decoder.sv, spice/trim_decoder.sp | one-hot decode of TRIM, synthesised to sg13g2 cells |
| top level | spice/sigma_rail.sp | wiring and estimated wire loads |
| trim procedure | trim/ | production trim in Python, shared by the tester, the model and the trim bench (doc/trim.rst) |
| error and noise model | model/, scripts/model_bench.py | VOUT of a trimmed part from parameters simulated at each corner, yield over 2000 parts (doc/model.rst) |
| decoder testbench and flow | rtl/tb/, scripts/logic_tb.py, scripts/flow.py, flow/ | self-checking Icarus testbench and reset test, stock OpenROAD flow with slow and fast timing (doc/logic.rst) |

## Results

The figures come from the CI run of commit eab04f8 (`.ci/run` on a fresh clone with an empty
HOME, on 8 cores), on the extracted core with the other blocks as schematics, at tt_1p20V_27C,
ss_1p08V_m40C and ff_1p32V_85C with every point of each row's sweep and its mismatch samples.
Each is the worst over the three corners. That run ends in SIGNOFF OPEN for the regulator:
every row that fails stands in signoff/pending. `signoff run signoff/core.toml` passes.
doc/datasheet.rst holds the whole table with minimum, typical and maximum, generated from that
run. The core is drawn (149.0 um by 334.2 um, 49,797 um2, DRC clean, LVS matched,
doc/core_layout.rst).

| Row | Limit | Worst figure | Corner and point |
| --- | --- | --- | --- |
| vout_trimmed, 30 parts each trimmed once | 1.5 % | 0.46 % | ff, VREF 0.582 V, sample 4 |
| load regulation of the same parts, 0 to 10 mA (own row) | 2.7 mV | 1.34 mV | ss, VREF 0.582 V, sample 2 |
| quiescent_current | 50 uA | 43.1 uA | tt |
| quiescent current, 20 mismatch samples (own row) | 50 uA | 49.7 uA (39.8 to 49.7) | tt, sample 6 |
| load_undershoot / load_overshoot | 150 mV | 120.5 / 132.4 mV | ff, 1.08 V / ss, 1.08 V |
| load step at the other two temperatures (own rows) | 150 mV | 139.9 / 131.5 mV | ss, 85 C, 1.08 V |
| load step, slow devices with bcs resistors and MIM, 0.25 ns step (own rows) | 150 mV | 137.5 / 139.9 mV | ss, 85 C, 1.08 V |
| load step of a part trimmed at VREF 0.582 V, 0.25 ns step (own rows) | 150 mV | 145.3 / 133.4 mV (code 25) | ss, 85 C, 1.08 V |
| load step with no load capacitor (own rows) | 150 mV | 169.4 / 153.9 mV, missed, pending | ss, 85 C, 1.08 V |
| phase_margin | 45 deg | 50.7 deg | ff, 0 mA, 100 pF, 85 C, 1.32 V |
| phase margin, 8 mismatch samples at zero load into 100 pF (own row) | 45 deg | 49.2 deg | ff, 85 C, 1.32 V, sample 4 |
| kick_ring (own row) | 0.23 | 0.185 | ff, 0 mA, 100 pF |
| kick ring, slow devices with bcs passives / fast devices with wcs passives (own rows) | 0.23 | 0.201 / 0.196 | ss, 0 mA, 100 pF, 85 C / ff, 1 mA, 0 pF, -40 C, 1.08 V |
| wake_up | 3 us | 2.55 us | ss, 1.08 V |
| wake inrush / dip (own rows) | 10 mA / 9 mV | 1.37 mA / 8.77 mV | ff, 1.32 V / ss, 1.32 V |
| vgn and vgp after EN at or below VIN (own row) | 0 mV | -0.018 mV (18 uV above VIN at EN's edge), pending | ss, 1.32 V |
| recovery from dropout, VOUT peak (own row) | 1.05 V | 1.034 V | ss, 1.32 V, zero load |
| dropout detector's lift idle in regulation (own row) | 1000 mV | 1080 mV | every corner, 0 and 10 mA |
| line step, 0.24 V in 100 ns (own row) | 27 mV | 95.1 mV, missed, pending | ss, 10 mA, 100 pF |
| psrr | -25 dB | -29.4 dB | ss, 100 pF, -40 C, 1.08 V |
| model_yield / model_curve | 99 % / 1.5 mV | 100 % / 0.031 mV | every corner / tt |
| function_typ / function_all | 2 % | 0.04 % at tt, 0.33 % over all | ff, 0 pF |
| trim_monotonic, range low / high | 0.001 mV, 0.855 / 0.945 V | 2.90 mV, 0.854 / 0.949 V | ss; ff / ss |
| disabled_gate / disabled_pulldown (VOUT forced to VIN, whole pin current) | 10 mV / 1 uA | 0.05 mV / 0.056 uA | ff |
| disabled_current / output_noise (stretch) | 2 uA / 60 uV | 0.68 uA / 41.7 uV | ff / ss |
| logic, routing, slack | 0 | 0 failures, 0 violations, 4.31 ns worst slack | Icarus, OpenROAD |

Over mismatch, outside the rows, 8 samples at the thinnest points (`signoff sim ... --samples 8`
with the point given by `--at`, extracted core, doc/failures/load-step-passives.rst): the load
steps hold with bcs passives (128.7 to 143.3 mV) and at ss, -40 C, 1.08 V (139.3 mV at most),
and so do the wake dip (8.72 to 8.80 mV at ss, 1.32 V) and the kick
ring with bcs passives (0.178 to 0.217). The kick ring at 1 mA with no load capacitor does not:
0.106 to 0.242 at ss, -40 C (sample 8) and 0.185 to 0.258 at ff, -40 C, 1.08 V with wcs passives
(sample 8), against 0.23, and the step of a part trimmed at VREF 0.582 V reaches 152.5 mV (samples 2 and 3
of 8); both stand in signoff/pending (kick-ring-mismatch, load-step-mismatch). The quiescent current
over mismatch is held by the reference chain that every amplifier and class-AB current follows:
a sensitivity run (`make iq-sensitivity`, doc/iq_sensitivity_table.rst, on an earlier design)
found the bias core's XMN1, the amplifier's nmos reference XMNR and its pmos copy XMPN ahead of
the class-AB devices, so the bias block is drawn at four times its area and XMNR and XMPN as
four units of their mirror each (doc/failures/quiescent-current-mismatch.rst). The row is met
by 0.3 uA on this draw; each change of the extracted netlist draws other parts for the same
samples (47.3 uA on the core before Rz was split, 51.4 uA on a rejected change). The largest
term left is M8 (1 by 0.5 um), whose area is bounded by the inner loop's pole at n8.

Three operating points of that run were found only by ngspice's transient fallback (the line
step at tt, 0 and 100 pF, and the load step at tt, 1.32 V), and one of the model bench's;
nodes that only leakage sets once enabled make them ill-conditioned. Solved alone at reltol
1e-3 they converge by gmin stepping to the same VOUT within 3 uV
(doc/failures/operating-point-fallback.rst, pending).

CI time on 2 cores, from the run folders of that CI run (each run's first and last file time,
summed and halved, with the serial parts added): the sign-off's runs sum to 10,517 s (loop
3,154, trim 1,394, kick 1,266, load step 666, load step with bcs passives 647, iq 475, trimmed
load step 380, line step 372, disabled 334, trim sweep 241, dropout 225, function 212, psrr 199,
model 178, start-up 162, kick with wcs passives 144, kick with bcs passives 134, wake 133, noise
132, flow 69), so about 88 minutes on 2 cores, and the planted faults (120 s), the core's
configuration, `make sim` and the build add about 5 minutes, about 93 minutes in all. The CI
run of 2b8e8c7, the same design with two comments changed, gave the same figures but its runs
summed to 11,552 s (loop 3,399, trim 1,699, kick 1,295), about 101 minutes in all: the count
spreads by a tenth between runs on this machine, and at its upper end it passes the
100-minute budget (open item ci-time in signoff/pending).

Still open in the design, each in signoff/pending: the load step into 0 pF, the line step,
vgp's 18 uV above VIN at EN's edge, the kick ring at 1 mA with no load capacitor and the
trimmed part's load step over mismatch, XMGA's current in regulation at 10 mA, a glitch on EN, the operating points found
by the fallback, the crossings and the CI time at the edge of its budget. The 3.3 V variant is
not started.

## Use

`make sim` runs the whole regulator at the typical corner through enable, zero load and
load steps, and prints its figures. `make test` rebuilds the generated netlists and the core's
layout, runs our own layout-rule check and unit tests, and then the sign-off whole on both
configurations: `signoff run signoff/sigma_rail.toml` (the regulator) and `signoff run
signoff/core.toml` (the drawn core). `make composite`, `make loop-gain` and `make crossings`
run the longer sweeps behind doc/composite_analysis.rst and doc/crossings.rst, and
`make iq-sensitivity` the quiescent current's sensitivity to each transistor's threshold
(doc/iq_sensitivity_table.rst). `make datasheet` draws the
datasheet's plots and writes its tables (scripts/datasheet_plots.py and
scripts/datasheet_table.py) from the run folders of the last `make test`.

The project needs `signoff`, the sign-off command installed on the design machines, with
ngspice and its shared library, Yosys, Magic, netgen, KLayout with its Python module, Icarus
Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, NumPy and pytest (and
Matplotlib for `make datasheet`), and the IHP
SG13G2 kit under `$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, which CI prints after each run.

The generated files are spice/trim_decoder.sp (from the RTL by scripts/decoder_netlist.py),
spice/ladder.sp (scripts/ladder_netlist.py), spice/sigma_rail.sp with the loop bench's wiring in
benches/include/ (scripts/top_netlist.py), doc/composite_table.rst (scripts/composite_sweep.py)
doc/crossings_table.rst (scripts/crossings.py), doc/iq_sensitivity_table.rst
(scripts/iq_sensitivity.py), doc/datasheet_table.rst
(scripts/datasheet_table.py) and the plots in doc/plots/ (scripts/datasheet_plots.py).
Every other netlist is hand-written. Design notes and failures met on the way are in doc/.
