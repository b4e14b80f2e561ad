Wake: pass gate slammed low before the loop holds it
====================================================

The wake bench at ss_1p08V_m40C, 1.08 V, into 900 Ohm and 100 pF, extracted core
(``signoff sim signoff/sigma_rail.toml wake --corner ss_1p08V_m40C --at vdd=1.08,1.32``),
drew 21.0 mA from VIN at 1.08 V and 23.2 mA at 1.32 V, and VOUT fell by 349 mV below its
first peak (0.78 V, 0.37 us after EN) before it rose again. The wake took 2.43 us.

With vgn, vgp, ib_ea and the pass gate saved, vgp fell from VIN to 0.66 V in 20 ns once the
class-AB diodes were biased (0.33 us after EN), while vgn was still at VSS: the floating pair
pulled vgp onto vgn, M7 and M9 pulled the pass gate from 1.08 to 0.43 V, and M5, off with
vgn at VSS, could not push back. The Miller loop only took over when VOUT had coupled vgn
up to M5's threshold through Cm, which takes about 0.7 V of VOUT.

Fix: xcvg returns to en, so en's rising edge lifts vgn to about M5's threshold before the
bias is up; xcw (VOUT to enb) takes back most of the step that reaches VOUT through Cm; XMFAX
and XMFBX hold the folding nodes at VIN while disabled; and a bias copy switched by fb adds
sink on vgn, and a little feed to vgp, while the amplifier slews (Wake and recovery from
dropout). The inrush is now 1.1 to 1.4 mA at every corner and supply on the extracted core.

The dip is not met
------------------

VOUT's largest fall below its running peak after EN stays above 9 mV at every corner. Once
the ramp is under the loop's control, the fall is the overshoot at its end, and it grows
with the ramp rate. Without a boost the wake at ss, -40 C is too slow (3.99 us on the
schematic, 1.08 V), and any boost that copies the bias is also large at ff, where the
ramp is already fast. Attempts, each on the wake bench at both supplies with the core
extracted (``signoff sim ... wake --corner NAME --at vdd=1.08,1.32``):

1. Kick, cancelling capacitor and a 2 uA sink on vgn, no feed to vgp and no reset of the
   folding nodes: dip 13.7 / 17.9 mV at ss, 17.0 / 27.0 mV at tt, 28.7 / 41.6 mV at ff
   (1.08 / 1.32 V); wake 2.87 us at ss, 1.08 V. The ramp started only when the tail came up,
   0.75 us after EN, with a 0.1 V jump, and ended with the class-AB pair closed.
2. The same with 1 uA fed back into vgp and the folding nodes reset while disabled: dip
   8.2 / 9.1 mV at ss, 16.4 / 16.5 mV at ff; wake 2.71 us at ss, 1.08 V.
3. 3 uA of sink with the 1 uA feed and the resets (the design as it stands): dip 11.1 /
   13.2 mV at ss, 16.4 / 19.3 mV at tt, 24.1 / 30.4 mV at ff; wake 2.35 us at ss, 1.08 V.

The third keeps the most margin on the wake-up row (3 us), so it stays, and the dip row is
on the pending list with 30.4 mV at ff, 1.32 V. Smaller partial kicks were tried as well
(part of xcvg to VSS, schematic, ss, 1.08 V): with 0.8, 1.2 and 1.6 pF to en, VOUT jumped
and fell by 138, 81 and 29 mV.

With the load-following amplifier bias
--------------------------------------

The amplifier's tail is now 3 uA at zero load, so the controlled ramp is slower still, and
the slew boost that it needs cost zero-load margin once it was always armed: at ff, 85 C,
1.32 V, zero load into 100 pF the loop bench read 50.0 degrees with the boost against 53.4
without it (schematic), and 41.6 degrees on the worst of 8 mismatch samples of the extracted
core. In regulation fb sits about 0.1 V below VIN, and the detector's subthreshold current
(150 nA into vgn through the 1:3 mirror at ff, 85 C) makes a path from fb to vgn beside the
cascode. Attempts, each on the schematic with the loop bench at that point and the wake bench
at ss, -40 C, 1.08 V:

1. Detectors at 0.13 um instead of 0.5 um (0.5 and 1 um wide): 46.4 and 43.6 degrees, worse.
2. A PMOS diode in series with the detectors' source, 2/0.5, 4/2 and 16/2 um: 52.4, 52.4 and
   52.2 degrees, but the wake took 3.85, 3.86 and 3.57 us.
3. No boost at all: 52.6 degrees, wake 4.33 us.

The boost is now open only in a wake window. XMWT charges xcwk (0.29 pF) from the bias at
about 60 nA, and XMWS, in series with the boost's current source, opens while wk is low and
closes once wk is a threshold below VIN, about 3 us after the bias is up; XMWR holds wk at VSS
while disabled. On the schematic this gave 52.35 degrees and a 1.76 us wake at ss. On the
extracted core (``signoff sim signoff/sigma_rail.toml wake`` and ``loop``) the wake takes
2.23 us at worst (ss, 1.08 V), the inrush is 1.10 to 1.44 mA, the worst of 8 samples of phase
margin at the zero-load points is 46.5 degrees, and the dip is 13.8 mV at ss, 1.08 V and 46.2 mV
at ff, 1.32 V, so the dip row stays on the pending list.
