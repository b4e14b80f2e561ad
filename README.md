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
(doc/failures, doc/composite_analysis.rst). At wake-up the enable edge kicks the amplifier's
output to M5's threshold and a slew boost is open for a 3 us window, so VOUT ramps under the
loop's control, and a detector on the amplifier's folding node brings the pass gate back when
VIN returns from dropout (doc/wake_dropout.rst).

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
| ea | spice/ea.sp | folded-cascode error amplifier, NMOS input pair, translinear class-AB output control |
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

The figures come from the CI run of commit 54d0b57 (`.ci/run` on a fresh clone, `signoff run
signoff/sigma_rail.toml`, 1279 s on 8 cores), on the extracted core with the other blocks as
schematics, at tt_1p20V_27C, ss_1p08V_m40C and ff_1p32V_85C with every point of each row's sweep
and its mismatch samples. Each is the worst over the three corners. The model rows come from the
Python model with its parameters from block runs in the same sign-off, the logic rows from
Icarus and the OpenROAD flow. doc/datasheet.rst holds the whole table, generated from that
run, with its plots. The core is drawn (134.6 um by 224.6 um, 30,244 um2, DRC clean, LVS
matched, doc/core_layout.rst), and its own configuration passes.

| Row | Limit | Worst figure | Corner and point | Source |
| --- | --- | --- | --- | --- |
| vout_trimmed | 1.5 % | 0.32 % | tt, 85 C, 1.32 V, VREF 0.618 V, sample 1 | transistors, core extracted, other blocks schematic |
| quiescent_current | 50 uA | 49.6 uA | tt | transistors, core extracted, other blocks schematic |
| load_undershoot / load_overshoot | 150 mV | 124.7 / 132.3 mV | ff, 1.08 V | transistors, core extracted, other blocks schematic |
| load step at the other two temperatures (own rows) | 150 mV | 136.7 / 143.4 mV | ss, 85 C, 1.08 V | transistors, core extracted, other blocks schematic |
| load step with no load capacitor (own rows) | 150 mV | 161.6 / 162.6 mV, missed, pending | ss, 85 C, 1.08 V | transistors, core extracted, other blocks schematic |
| phase_margin | 45 deg | 46.3 deg | ff, 0 mA, 100 pF, -40 C, 1.32 V | transistors, core extracted, other blocks schematic |
| kick_ring (own row) | 0.23 | 0.189 | tt, 0 mA, 100 pF | transistors, core extracted, other blocks schematic |
| wake_up | 3 us | 2.43 us | ss, 1.08 V | transistors, core extracted, other blocks schematic |
| startup | 3 us | 2.59 us | ss | transistors, core extracted, other blocks schematic |
| psrr | -25 dB | -36.0 dB | ss, 100 pF, 85 C, 1.08 V | transistors, core extracted, other blocks schematic |
| model_yield | 99 % | 100 % of 2000 modelled parts | every corner | model, parameters from block runs (core extracted, ladder schematic) |
| model_curve | 1.5 mV | 0.0028 mV | tt | model, parameters from block runs (core extracted, ladder schematic) |
| function_typ / function_all | 2 % | 0.11 % at tt, 0.35 % over all | ss, 100 pF | transistors, core extracted, other blocks schematic |
| trim_monotonic | 0.001 mV | 2.89 mV | ss | transistors, core extracted, other blocks schematic |
| trim_range_low / high | 0.855 / 0.945 V | 0.852 / 0.948 V | ff / ss | transistors, core extracted, other blocks schematic |
| disabled_gate / disabled_pulldown | 10 mV / 1 uA | 0.05 mV / 0.026 uA | ff | transistors, core extracted, other blocks schematic |
| disabled_current (stretch) | 2 uA | 0.53 uA | ff | transistors, core extracted, other blocks schematic |
| output_noise (stretch) | 60 uV | 37.2 uV, an estimate from .noise | ss, 10 mA | transistors, core extracted, other blocks schematic |
| logic_bench / logic_reset | 0 / 0 | 0 failures / 0 unknown outputs | Icarus | Icarus, RTL and gate netlist |
| flow_routing | 0 | 0 violations | OpenROAD | OpenROAD flow, routed |
| setup and hold slack, slow and fast, 5 % derate | 0 ns | 4.31 ns worst (hold, fast) | OpenROAD and OpenSTA | OpenROAD flow, routed |

Four planted faults stand in the configurations and are caught in the same run: two ladder
taps swapped (trim_monotonic), one trim unit drawn twice as long (model_curve), the decoder
comparing four bits of the code (logic_bench), and one unit of the input pair drawn with its gate on
the other input in the core's layout (LVS, in signoff/core.toml).

### Margin over mismatch and quiescent current

The figures of the table above predate the load-following amplifier bias. On this design, with
the core extracted and the other blocks as schematics (``signoff sim`` of each bench and corner,
outside CI):

| Figure | Limit | Value | Run |
| --- | --- | --- | --- |
| phase margin at zero load into 100 pF, lowest of 8 samples | 45 deg | 49.5 deg (ff, 85 C, 1.32 V); 54.1 deg nominal at ff, -40 C, 1.32 V, which was 46.3 | loop, each corner, -40 and 85 C, 1.08 and 1.32 V, 8 samples |
| phase margin, every load and capacitor | 45 deg | 50.6 deg (ff, 85 C, 1.32 V, zero load, 100 pF) | loop, each corner |
| quiescent current at tt, 20 samples | 50 uA | 43.4 uA nominal, 38.3 to 48.8 uA | iq, tt, 20 samples |
| quiescent current, nominal, -40 / 27 / 85 C | | ss 22.4 / 30.0 / 39.5, tt 32.3 / 43.4 / 57.2, ff 47.1 / 62.0 / 81.0 uA | iq, each corner |
| load step into 100 pF, worst over -40 to 85 C | 150 mV | 144.0 / 106.5 mV (ss, 85 C, 1.08 V), which were 136.7 / 143.4 mV | load_step, each corner |
| load step into 0 pF at 85 C | 150 mV | 171.5 mV under, missed, pending (ss, 1.08 V); 120.5 mV over, met | load_step, each corner |
| kick ring at zero load | 0.23 | 0.158 (ff, 100 pF); 0.132 at tt, which was 0.189 | kick, each corner, zero load |
| kick ring at 0.1, 1 and 10 mA | 0.23 | 0.438, missed, pending (ff, 10 mA, 100 pF); 0.240 at ss, 1 mA, 0 pF | kick, each corner |
| wake-up / start-up | 3 us | 1.73 / 1.93 us (ss, 1.08 V), which were 2.43 / 2.59 us | wake and startup, each corner |
| supply rejection at 100 kHz, 10 mA | -25 dB | -32.0 dB (ss, 85 C, 1.08 V), which was -36.0 dB | psrr, ss |

The load kick at zero load into 100 pF with slow devices and fast passives at 1.08 V and
-40 C, 0.247 against 0.23 before, rings at 0.118 on this design (extracted core, the sign-off
kick deck of the ss corner with the passive libraries switched, run once outside CI).

Still open in the design: the kick ring at 1 and 10 mA, which the load-following bias raised
by scaling the class-AB currents with the load (doc/failures/kick-load-following.rst), and the
undershoot of the load step with no load capacitor at 85 C (the rows above,
doc/failures/load-step-0pf.rst). The 3.3 V variant is not started. All of these stand in
signoff/pending.

## Use

`make sim` runs the whole regulator at the typical corner through enable, zero load and
load steps, and prints its figures. `make test` rebuilds the generated netlists and the core's
layout, runs our own layout-rule check and unit tests, and then the sign-off whole on both
configurations: `signoff run signoff/sigma_rail.toml` (the regulator) and `signoff run
signoff/core.toml` (the drawn core). `make composite` and `make crossings` run the longer
sweeps behind doc/composite_analysis.rst and doc/crossings.rst. `make datasheet` draws the
datasheet's plots and writes its tables (scripts/datasheet_plots.py and
scripts/datasheet_table.py) from the run folders of the last `make test`.

The project needs `signoff`, the sign-off command installed on the design machines, with
ngspice and its shared library, Yosys, Magic, netgen, KLayout with its Python module, Icarus
Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, NumPy and pytest, and the IHP
SG13G2 kit under `$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, which CI prints after each run.

The generated files are spice/trim_decoder.sp (from the RTL by scripts/decoder_netlist.py),
spice/ladder.sp (scripts/ladder_netlist.py), spice/sigma_rail.sp with the two bench wirings in
benches/include/ (scripts/top_netlist.py), doc/composite_table.rst (scripts/composite_sweep.py)
doc/crossings_table.rst (scripts/crossings.py), doc/datasheet_table.rst
(scripts/datasheet_table.py) and the plots in doc/plots/ (scripts/datasheet_plots.py).
Every other netlist is hand-written. Design notes and failures met on the way are in doc/.
