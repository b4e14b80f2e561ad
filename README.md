# sigma-rail

sigma-rail is a capacitorless low-dropout regulator, a hard macro for the analog front end
of a duty-cycled sensor chip, in IHP SG13G2 on sg13_lv devices. It delivers 0.9 V at up to
10 mA from VIN of 1.08 to 1.32 V over -40 to 85 C, with no capacitor outside the macro, is
trimmed by a 5-bit code and wakes from EN in a few microseconds.

The loop is a folded-cascode error amplifier driving a push-pull composite power transistor
(Chong, *Design of High Performance Low-Dropout Regulators for On-Chip Applications*, 2014,
Section 4.3). The composite stage keeps the amplifier's high-impedance node apart from the
large gate of the pass device, so a Miller capacitor of 3.75 pF compensates the loop from zero
load to 10 mA. A 2.17 pF capacitor from the amplifier's output to ground and 0.15 pF from VOUT
to the pass gate keep the stage's inner loop through the Miller capacitor off its limit cycle.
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

The figures come from the CI run of commit 03c94c6 (`.ci/run` on a fresh clone with an empty
HOME, 23 minutes on 8 cores: `signoff run signoff/sigma_rail.toml` SIGNOFF OPEN with only
pending rows failing, `signoff run signoff/core.toml` SIGNOFF PASS), on the extracted core with
the other blocks as schematics, at tt_1p20V_27C, ss_1p08V_m40C and ff_1p32V_85C with every point
of each row's sweep and its mismatch samples. Each is the worst over the three corners. The
model rows come from the Python model with its parameters from block runs in the same sign-off,
the logic rows from Icarus and the OpenROAD flow. doc/datasheet.rst holds the whole table with
minimum, typical and maximum, generated from that run, with its plots. Later commits change
documents, benches and rows, and no device. The core is drawn (142.1 um by 230.2 um, 32,718 um2, DRC clean, LVS matched,
doc/core_layout.rst), and its own configuration passes.

| Row | Limit | Worst figure | Corner and point |
| --- | --- | --- | --- |
| vout_trimmed, 30 parts each trimmed once | 1.5 % | 1.31 % | ff, VREF 0.582 V, sample 4, 1.32 V, 85 C, 10 mA |
| quiescent_current | 50 uA | 43.2 uA | tt |
| quiescent current, 20 mismatch samples (own row) | 50 uA | 48.0 uA (39.3 to 48.0) | tt, sample 6 |
| load_undershoot / load_overshoot | 150 mV | 145.3 / 143.3 mV | ff, 1.08 V / ss, 1.08 V |
| load step at the other two temperatures (own rows) | 150 mV | 153.2 mV under, missed, pending; 142.6 mV over | ss, 85 C, 1.08 V |
| load step with no load capacitor (own rows) | 150 mV | 161.1 / 162.3 mV, missed, pending | ss, 85 C, 1.08 V |
| phase_margin | 45 deg | 48.1 deg | ff, 0 mA, 100 pF, 85 C, 1.32 V |
| phase margin, 8 mismatch samples at zero load into 100 pF (own row) | 45 deg | 46.5 deg | ff, 85 C, 1.32 V, sample 8 |
| kick_ring (own row) | 0.23 | 0.187 | ff, 0 mA, 100 pF |
| wake_up | 3 us | 2.23 us | ss, 1.08 V |
| wake inrush / dip (own rows) | 10 mA / 9 mV | 1.44 mA / 46.2 mV, dip missed, pending | ff, 1.32 V |
| recovery from dropout, VOUT peak (own row) | 1.05 V | 1.003 V | ss, 1.32 V, zero load, 0 pF |
| startup | 3 us | 1.90 us | ss |
| psrr | -25 dB | -33.2 dB | ss, 100 pF, 85 C, 1.08 V |
| model_yield | 99 % | 100 % of 2000 modelled parts | every corner |
| model_curve | 1.5 mV | 0.0033 mV | tt |
| function_typ / function_all | 2 % | 0.07 % at tt, 0.93 % over all | ff, 0 pF |
| trim_monotonic | 0.001 mV | 2.90 mV | ss |
| trim_range_low / high | 0.855 / 0.945 V | 0.851 / 0.948 V | tt / ss |
| disabled_gate / disabled_pulldown | 10 mV / 1 uA | 0.05 mV / 0.026 uA | ff |
| disabled_current (stretch) | 2 uA | 0.58 uA | ff |
| output_noise (stretch) | 60 uV | 50.0 uV, an estimate from .noise | ff, 10 mA |
| quiescent current over temperature (stretch, own rows) | 50 uA | 56.8 uA at tt, 85 C; 79.4 uA at ff, 85 C | each corner at -40, 27 and 85 C |
| logic_bench / logic_reset | 0 / 0 | 0 failures / 0 unknown outputs | Icarus, RTL and gate netlist |
| flow_routing | 0 | 0 violations | OpenROAD flow, routed |
| setup and hold slack, slow and fast, 5 % derate | 0 ns | 4.31 ns worst (hold, fast) | OpenROAD and OpenSTA |

Every figure but the model and logic rows is from the transistors with the core extracted and
the other blocks as schematics. Four planted faults stand in the configurations and are caught
in the same run: two ladder taps swapped (trim_monotonic), one trim unit drawn twice as long
(model_curve), the decoder comparing four bits of the code (logic_bench), and one unit of the
input pair drawn with its gate on the other input in the core's layout (LVS, in
signoff/core.toml).

The worst trimmed error, 1.31 %, comes mostly from load regulation at ff, 85 C, where VOUT
falls by 7.4 to 8.7 mV from zero load to 10 mA (design review RV26, open). The load kick at
zero load into 100 pF with slow devices and fast passives at 1.08 V and -40 C, which rang at
0.247 before the load-following bias, rings at 0.132 (the CI run's kick deck of the ss corner at
that point with the bcs resistor, capacitor and bipolar libraries, extracted core, run once
outside CI).

CI time on 2 cores, from the run folders of that CI run (each run's first and last file time,
summed and halved, with the serial parts added): the sign-off's runs sum to 8,845 s (loop
2,979, trim 1,606, kick 1,057, load step 728, iq 625, disabled 409, dropout 304, trim sweep
225, function 189, model 169, psrr 145, start-up 142, wake 125, noise 79, flow 63), so about
74 minutes on 2 cores, and the planted faults (155 s on 8 cores), the core's configuration
(45 s), `make sim` and the build add about 5 minutes, about 79 minutes in all. The runs were
timed on a loaded machine of 8 cores, so the per-run times are if anything high.

Still open in the design, each in signoff/pending: the load step at ss, 85 C into 100 pF and
into 0 pF, the end of the wake ramp (dip), vgp kicked above VIN at wake-up, load regulation at
ff, 85 C, line steps through the wake kick's capacitor (row line_step, 127.8 mV against 27 mV
at worst, run after the CI run above), a glitch on EN, and the crossings. The operating point
of the disabled state at ss, -40 C does not converge in two benches. The 3.3 V variant is not
started.

## Use

`make sim` runs the whole regulator at the typical corner through enable, zero load and
load steps, and prints its figures. `make test` rebuilds the generated netlists and the core's
layout, runs our own layout-rule check and unit tests, and then the sign-off whole on both
configurations: `signoff run signoff/sigma_rail.toml` (the regulator) and `signoff run
signoff/core.toml` (the drawn core). `make composite`, `make loop-gain` and `make crossings`
run the longer sweeps behind doc/composite_analysis.rst and doc/crossings.rst. `make datasheet` draws the
datasheet's plots and writes its tables (scripts/datasheet_plots.py and
scripts/datasheet_table.py) from the run folders of the last `make test`.

The project needs `signoff`, the sign-off command installed on the design machines, with
ngspice and its shared library, Yosys, Magic, netgen, KLayout with its Python module, Icarus
Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, NumPy and pytest, and the IHP
SG13G2 kit under `$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, which CI prints after each run.

The generated files are spice/trim_decoder.sp (from the RTL by scripts/decoder_netlist.py),
spice/ladder.sp (scripts/ladder_netlist.py), spice/sigma_rail.sp with the loop bench's wiring in
benches/include/ (scripts/top_netlist.py), doc/composite_table.rst (scripts/composite_sweep.py)
doc/crossings_table.rst (scripts/crossings.py), doc/datasheet_table.rst
(scripts/datasheet_table.py) and the plots in doc/plots/ (scripts/datasheet_plots.py).
Every other netlist is hand-written. Design notes and failures met on the way are in doc/.
