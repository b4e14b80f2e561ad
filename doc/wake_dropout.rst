Wake and recovery from dropout
==============================

Both cases start with the error amplifier overdriven and its outputs at a rail, and both
end when the Miller loop (VOUT, Cm, vgn, composite stage, VOUT) takes the pass gate back.
This note sizes the parts that bring the loop into control early: the wake kick on vgn
(xck, charged while disabled, with xcw), the slew boost on fb in its wake window, and the dropout recovery on fa (XMSA1, XMSA2,
XMGA). None of them but XMGA draws current in regulation. Figures marked schematic come from the same
benches run on the schematics (``signoff sim ... --schematic``) at the corner and point
named; the rest are from the extracted core.

Where the outputs sit
---------------------

In regulation vgn is one M5 gate drop above VSS and vgp one M7 gate drop below VIN. The
extracted core at 1 mA into 100 pF, ss_1p08V_m40C at 1.08 V, had vgn at 0.385 V, vgp at
0.658 V and the pass gate at 0.49 V. Over the corners and loads of 0 to 10 mA, vgn ran from
0.305 V (ff, 85 C, 10 mA) to 0.467 V (ss, 85 C, zero load).

When the input pair is overdriven, the tail exceeds the current of the folding
source on the side that takes it, so that folding node (fb when VOUT is low, fa when it is
high) falls to the tail node and its cascode turns off. The class-AB pair then loses its
feed on that side: with fb down, nothing sources into vgp, and the floating pair pulls vgp
onto vgn. Both outputs slew together at the remaining folding current, 1.25 uA at ss and
-40 C in the wake run below (the tail there is starved), which moves VOUT through Cm at
about 0.33 V/us once the loop holds the gate.

Wake
----

Disabled, vgn is held at VSS and vgp at VIN. On the old design the bias came up 0.35 us
after EN, vgp fell onto vgn at VSS, and M7 and M9 pulled the pass gate down with M5 off, so
nothing pushed back. The Miller loop only took over once VOUT had risen far enough to lift
vgn to M5's threshold through Cm:

.. math::

   \Delta V_{OUT} \approx V_{GS5}\,\frac{C_m + C_{vg} + C_{gp}}{C_m}
   = 0.39\ \mathrm{V} \times \frac{3.75 + 2.17 + 0.94}{3.75} \approx 0.7\ \mathrm{V},

which is the 0.6 V jump of VOUT at 21 mA, and the fall after it, that the design review
recorded.

The fix puts vgn near M5's threshold before the bias is up. xck (3.2 pF) is charged to VIN
through XMKC while the regulator is disabled. When EN rises, XMKN (gate en) and XMKS (gate
wkb, open while the wake window's node wk is low) connect it to vgn, and the charge is shared:

.. math::

   \Delta v_{gn} = V_{IN}\,\frac{C_{k}}{C_{k} + C_{vgn}} \approx V_{IN} \times \frac{3.2}{3.2 + 7.0}
   = 0.34\ \mathrm{V}\ \text{at 1.08 V}, \quad 0.41\ \mathrm{V}\ \text{at 1.32 V},

where C_vgn is all the capacitance on vgn (Cm, xcvg, xcgp, M5's gate). The extracted core
gives vgn peaks of 0.38 to 0.46 V. When wk rises at the end of the window XMKS opens and xck
is left floating, so no loop node keeps a VIN-level plate in regulation. An earlier version
returned xcvg itself to en, which gave the same kick but tied vgn to VIN in regulation, so a
VIN step reached vgn (line step, failure note line-step-kick-capacitor). Nothing discharges
vgn until the bias is up, so the loop then starts in control and the wake becomes a ramp at
the amplifier's slew rate.

The kick reaches vgp through xcgp, and with vgp free it lifted vgp up to 0.4 V above VIN. vgp
is therefore held at VIN by XMGP until a delayed enable (enbd falling slowly through a
10 um long nmos into 0.6 pF, then ed, edb and eg) lets go, about 0.1 us after EN at ff and
0.4 us at ss. XMGP could only take the kick's charge with vgp above VIN, so a sink (XMKG1 on
en, XMKG2 on edb) holds vgp a little below VIN meanwhile and lets go one inverter before
XMGP. At the end of the ramp XMSBR (gate fb) empties the boost's mirror node sb as soon as fb
comes back, since sb's slow fall through its diode kept sinking vgn and carried VOUT 40 to
50 mV past its target at ff on the extracted core.

The same step reaches VOUT through Cm, by Δv_gn Cm / (Cm + 125 pF) = 11 mV into 100 pF,
and the 900 Ohm load then takes it back down, which reads as a dip. xcw, 0.94 pF from VOUT
to enb, steps VOUT down as enb falls, by VIN × 0.94 pF / 129 pF = 8 mV at 1.08 V. Both steps
scale with VIN, so the rest is about 3 mV at either supply. A full cancellation (1.35 pF)
overshot, because enb falls a few ns before en rises and VOUT went 7 to 9 mV negative
first.

The ramp at 1.25 uA would take 2.7 us from 0 to 0.9 V at ss and -40 C (3.99 us wake on the
schematic of the design with the 5.3 uA tail; 4.33 us with the 3 uA zero-load tail of the
load-following bias). The fb detector adds current while fb is down. XMSB0 copies the bias at 2 uA,
and two switches with their gates on fb pass it only while fb is a threshold below VIN.
One half goes through the XMSB2/XMSB3 mirror at 1:3 as 3 uA of sink on vgn. The other half
(XMSK1) feeds 1 uA back into vgp, which keeps the class-AB pair from closing onto vgn, so
M7 is not left far on when the ramp ends. The net 2 uA raises the ramp to about 0.5 V/us
at ss and -40 C on the extracted core, and the inrush stays near the 1 mA load (125 pF ×
0.5 V/us = 63 uA on top of it).

Armed in regulation, the boost's detectors leak enough at ff, 85 C (fb sits only about
0.1 V below VIN) to cost 2.6 degrees of zero-load phase margin, so the boost is open only in
a wake window. XMWT charges xcwk (0.29 pF) from the bias at about 60 nA, and XMWS, in series
with XMSB0, conducts while wk is low. It closes once wk is a PMOS threshold below VIN, about
3 us after the bias is up at every corner (0.29 pF times about 0.6 V over 60 nA at ss, and the
current and the threshold both grow at ff). XMWR holds wk at VSS while disabled, so each
enable opens a new window. After the window the boost's supply is open and its detectors draw
nothing, so load steps and dropout see the amplifier alone.

While the bias comes up, the folding sources are not yet on and the folding nodes sit low,
so the detectors would fire early and drain the kick before the loop can use it. XMFAX and
XMFBX hold fa and fb at VIN while disabled, the same way the other bias nets are parked.
Without them, the extracted core at ss and -40 C jumped and fell by 195 mV at 1.08 V.

The wake now ends with a small overshoot of the ramp, which the dip figure counts. It grows
with the ramp rate: at ff, 85 C, where the folding current is highest, the extracted core
overshoots by 24 to 30 mV, against 4.7 mV on the schematic without any boost. The boost is
needed only where the folding current is lowest, so a boost that follows it cannot meet
both the wake time at ss and the dip at ff. The failure note wake-inrush has the attempts.

Recovery from dropout
---------------------

With VIN at 0.8 V the loop asks for more than MP can give. fb is down, vgn and vgp are
at VSS, and the pass gate is at 20 to 30 mV. When VIN returns, VOUT follows it through the
fully-on MP until the amplifier has lifted vgn back to M5's threshold. The charge for that
is about 0.4 V × 7 pF = 2.8 pC. The folding current, the coupling through Cm and the
coupling through xcvg from the rising en give 3 to 6 uA, so it takes about 0.5 us, in
which a supply edge of 0.52 V/us (0.8 to 1.32 V in 1 us) carries VOUT 0.26 V higher. The
old design reached 1.278 V at ss, -40 C, 1.32 V, 0.1 mA, 100 pF on the schematic, and
1.300 V at zero load into 0 pF on the extracted core.

In regulation at 10 mA fa sits up to 0.31 V below VIN (ff, 85 C), where XMSA1 on VIN passed
1.14 uA into vgp, an offset at the amplifier's output that cost 7.4 mV of load regulation.
XMSA1's supply sa is therefore switched: XMYD, a copy of half the mirror diode, compares the
current down the fa cascode with what XMYR (gate fa) gives, and only when VOUT is far high and
that current has collapsed does dy rise and sa reach VIN. XMGA stays on VIN (failure note
detector-comparator).

The recovery acts once fa falls, which happens when VOUT is 80 to 100 mV above its target.
XMSA1 (gate fa) then feeds vgp through XMSA2, a follower from en that stops sourcing about
one threshold below VIN, near vgp's level in regulation, and the floating pair carries the
lift on to vgn. XMGA (gate fa) pulls the pass gate to VIN at the same time. Without the
follower, a detector from VIN into vgp (2 um by 0.3 um) gave 1.031 V but, after a load
release of 10 mA into 0 pF at ss, 85 C, drove vgn and vgp to VIN and left VOUT 264 mV low
1 us later, against 2 mV on the old design. With the follower the release leaves 0.2 mV.
XMGA at 2 and 4 um gave 1.042 and 1.051 V against 1.034 V at 1 um, so it stays at 1 um.
These screening figures are from the dropout bench on the schematic at ss, -40 C, 1.32 V,
0.1 mA, 100 pF.

A floor on vgn, an always-on weak follower from VIN with its gate at vbn, held vgn near
0.12 V in dropout and brought the peak to 1.021 V, but its static current into vgn at
10 mA moved VOUT by 2.8 mV between zero load and 10 mA at ss, -40 C (0.1 mV without it),
nearly the whole 0.3 % load budget. Gated by fb, it had too little drive at VIN of 0.8 V to
hold vgn at all (1.101 V). Neither was kept.

On the design as it stands the row is met on the extracted core (table below). An earlier
version, with the slew boost armed in regulation and the 5.3 uA tail, missed it at ss, -40 C
by 5.6 mV (1.056 V), because its fa node fell more slowly.

Figures
-------

Every figure below is from the extracted core with the other blocks as schematics, nominal
sample, from one ``signoff sim signoff/sigma_rail.toml BENCH`` run of each bench over its rows'
points at the three corners, on the design as it stands (amplifier tail at 3 uA at zero load
with the load-following bias, kick, boost in its wake window, dropout detector). "Before" is
the design as the design review ran it.

.. list-table:: Wake into 900 Ohm and 100 pF (wake)
   :header-rows: 1

   * - Corner and VIN
     - Wake to 1 %, before / now
     - Peak VIN current, before / now
     - Largest fall below the running peak, now
   * - ss, -40 C, 1.08 V
     - 2.43 / 2.23 us
     - 21.0 / 1.10 mA
     - 13.8 mV
   * - ss, -40 C, 1.32 V
     - 1.91 / 1.60 us
     - 23.2 / 1.13 mA
     - 23.5 mV
   * - tt, 27 C, 1.08 V
     - not run / 1.12 us
     - not run / 1.18 mA
     - 20.5 mV
   * - tt, 27 C, 1.32 V
     - not run / 0.85 us
     - not run / 1.21 mA
     - 31.4 mV
   * - ff, 85 C, 1.08 V
     - not run / 0.63 us
     - not run / 1.30 mA
     - 30.0 mV
   * - ff, 85 C, 1.32 V
     - not run / 0.49 us
     - not run / 1.44 mA
     - 46.2 mV

.. list-table:: Recovery from dropout, VIN back to 1.32 V, no load capacitor (dropout)
   :header-rows: 1

   * - Corner
     - VOUT peak at 0 / 0.1 mA
   * - ss, -40 C
     - 1.003 / 0.996 V
   * - tt, 27 C
     - 1.002 / 0.989 V
   * - ff, 85 C
     - 0.994 / 0.976 V

Before the change the same bench at ss reached 1.300 V at zero load into 0 pF. A sweep of
the dropout bench on the schematic of an earlier version over 0, 0.1 and 1 mA, 0 and 100 pF
and both supplies put the highest peak at 1.32 V and at 0 or 0.1 mA at every corner, with
100 pF within 5 mV of 0 pF, so the row runs the two loads at 1.32 V into 0 pF.

With xcvg on en the kick lowered supply rejection, because once enabled it tied vgn to VIN
through the enable stage's driver; the psrr row read -33.2 dB at worst. xcvg now returns to
VSS (the psrr figure of the design as it stands is in the README).
Start-up settles in 1.90 us at worst (ss), and the disabled rows hold (gate 0.049 mV below
VIN, pull-down 0.026 uA, disabled current 0.58 uA at ff, 85 C).
