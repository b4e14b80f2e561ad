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
to the pass gate keep the stage's inner loop through the Miller capacitor off its limit cycle,
and a small standing sink on VOUT that grows with temperature holds the zero-load margin when
hot (doc/failures, doc/composite_analysis.rst).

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
| cpt | spice/cpt.sp | push-pull composite power transistor, Miller capacitor, hot standing sink; leaf pass: pass device and 25 pF on VOUT |
| core | spice/core.sp | ea and cpt together, the cell to be drawn |
| ladder | spice/ladder.sp | 90 kOhm rppd string, 32 transmission-gate taps, foot switch, feed-forward capacitor |
| enable | spice/enable.sp | Schmitt-trigger input buffer for EN |
| trim_decoder | rtl/trim_decoder.sv, spice/trim_decoder.sp | one-hot decode of TRIM, synthesised to sg13g2 cells |
| top level | spice/sigma_rail.sp | wiring and estimated wire loads |

## Results

Every figure below comes from `signoff sim signoff/sigma_rail.toml BENCH --corner CORNER`
runs of the named bench at tt_1p20V_27C, ss_1p08V_m40C and ff_1p32V_85C, with every point of
the row's sweep and its mismatch samples, in this design state, on the extracted core with the
other blocks as schematics. Each is the worst over the three corners. CI runs the same rows
in `signoff run`. The core is drawn (133.2 um by 191.8 um, 25,548 um2, DRC clean, LVS matched,
doc/core_layout.rst).

| Row | Limit | Worst figure | Corner and point |
|---|---|---|---|
| function_typ / function_all | 2 % | 0.11 % at tt, 0.35 % over all | ss, 100 pF |
| quiescent_current | 50 uA | 49.6 uA | tt (iq) |
| phase_margin | 45 deg | 46.3 deg | ff, 0 mA, 100 pF, -40 C, 1.32 V |
| kick_ring (own row) | 0.23 | 0.189 | tt, 0 mA, 100 pF |
| psrr | -25 dB | -36.0 dB | ss, 100 pF, 85 C, 1.08 V |
| load_undershoot / load_overshoot | 150 mV | 124.7 / 132.3 mV | ff, 1.08 V |
| load_undershoot_temps_* / load_overshoot_temps_* (own rows, the other two temperatures of -40, 27, 85 C at each corner) | 150 mV | 136.7 / 143.4 mV | ss, 85 C, 1.08 V |
| load_undershoot_0pf / load_overshoot_0pf (own rows, no load capacitor) | 150 mV | 161.6 / 162.6 mV, missed, pending | ss, 85 C, 1.08 V |
| wake_up | 3 us | 2.43 us | ss, 1.08 V |
| startup | 3 us | 2.59 us | ss |
| vout_trimmed | 1.5 % | 0.32 %, every one of the 180 runs giving a value | tt, 85 C, 1.32 V, VREF 0.618 V, sample 1 |
| trim_monotonic | 0.001 mV | 2.90 mV | ss |
| trim_range_low / high | 0.855 / 0.945 V | 0.852 / 0.948 V | ff / ss |
| disabled_current (stretch) | 2 uA | 0.53 uA | ff |
| disabled_gate | 10 mV | 0.05 mV | ff |
| disabled_pulldown | 1 uA | 0.026 uA | ff |
| output_noise (stretch) | 60 uV | 37.2 uV, an estimate from .noise | ss, 10 mA |

The wake from a VOUT left floating high while disabled, at zero load into 100 pF
(benches/wake_float.sp, extracted core), takes 6.0 us at tt and 7.7 us at ss, because only
the ladder and the standing sink pull VOUT down; the inrush there is at most 6.8 mA. From a
discharged VOUT the function bench shows no overshoot (highest VOUT 0.908 V at ff), and the
wake into 900 Ohm and 100 pF draws at most 23.2 mA from VIN (wake bench, ss, 1.32 V). After
a 10-to-0 mA release into 100 pF VOUT dips up to 72 mV below its zero-load level once the
overshoot has passed (``release_dip_mv``, ss, 85 C, 1.08 V).

Still open in the design: the load step with no load capacitor at 85 C (the rows above), and
the load kick at zero load into 100 pF with slow devices and fast passives at 1.08 V and
-40 C, 0.247 on the extracted core against 0.23 (doc/crossings.rst). The model, the decoder's
bench and flow, and the planted faults still to come are not built yet. All of these stand
in signoff/pending.

## Use

`make sim` runs the whole regulator at the typical corner through enable, zero load and
load steps, and prints its figures. `make test` rebuilds the generated netlists and the core's
layout, runs our own layout-rule check and unit tests, and then the sign-off whole on both
configurations: `signoff run signoff/sigma_rail.toml` (the regulator) and `signoff run
signoff/core.toml` (the drawn core). `make composite` and `make crossings` run the longer
sweeps behind doc/composite_analysis.rst and doc/crossings.rst.

The project needs `signoff`, the sign-off command installed on the design machines, with
ngspice, Yosys, Magic, netgen, KLayout with its Python module and the IHP SG13G2 kit under
`$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, which CI prints after each run.

The generated files are spice/trim_decoder.sp (from the RTL by scripts/decoder_netlist.py),
spice/ladder.sp (scripts/ladder_netlist.py), spice/sigma_rail.sp with the two bench wirings in
benches/include/ (scripts/top_netlist.py), doc/composite_table.rst (scripts/composite_sweep.py)
and doc/crossings_table.rst (scripts/crossings.py).
Every other netlist is hand-written. Design notes and failures met on the way are in doc/.
