Dropout detector switched by a comparator
=========================================

The dropout detector (XMSA1 lifting vgp through the follower XMSA2, XMGA pulling the pass gate
up, both with their gates on the folding node fa and their sources on VIN) conducted in
regulation: at 10 mA, ff, 85 C fa sits 0.31 V below VIN, XMSA1 passed 1.14 uA into vgp and
XMGA 1.34 uA into the gate, and VOUT fell by 7.4 mV from zero load to 10 mA. A current into
vgp is an offset at the amplifier's output, so it is the lift that sets the fall: with XMGA
alone left on VIN the load step deck's zero-load and 10 mA levels at ff, 85 C, 1.32 V differ by
0.47 mV, against 0.44 mV with both switched (schematic).

The fix gives the lift its own supply sa, switched by a comparator that fires only outside
regulation. When VOUT is far high the input pair takes nearly all of fa's folding current, so
the current down the fa cascode into the mirror diode y collapses. XMYD, a copy of the mirror
diode, sinks against XMYR, which is itself driven by fa, so the comparator is strong when fa
has fallen and weak in regulation. dy drives an inverter, and dyn switches sa (XMSS up, XMSK
down).

Attempts, on the way there:

1. Comparator with its reference from ib_ea (XMYR 1/2 um on ib_ea, about 60 nA) and XMGA and
   XMSA1 driven full swing from dyn. Return from dropout, schematic (``signoff sim ... dropout
   --schematic``): VOUT peaked at 1.048 to 1.092 V. The comparator let go as soon as the cascode
   current came back, with vgn and vgp still near VSS, so the pass gate fell at once and VOUT
   jumped 0.18 V in 50 ns, and the detector fired again.
2. The same comparator, with XMSA1 and XMGA on fa as before and only their supply switched.
   Dropout 0.996 to 1.037 V (schematic), but on the extracted core the comparator's node dy
   carries about 95 fF of wiring, its 60 nA reference took 0.5 us to lift it, and a 10-to-0 mA
   release at ff, 85 C, 1.32 V left VOUT at 1.2 V for half a microsecond (overshoot 304 mV,
   ``signoff sim ... load_step``).
3. XMYR driven by fa (0.5/0.3 um) and both XMSA1 and XMGA on sa. Load regulation met, dropout
   1.006 to 1.024 V (extracted), but the comparator's delay still cost the load release 8 to
   24 mV on the extracted core: 168.5 against 151.1 mV at ss, 85 C, 1.08 V, 156.0 against
   148.4 mV at ss, -40 C, 1.08 V and 155.7 against 131.5 mV at tt, 85 C, 1.08 V (switched
   against unswitched XMGA, same extracted netlist), and the specification's overshoot row
   missed.

As kept: the comparator of attempt 3 switches the lift alone, and XMGA stays on VIN. XMGA
still passes about 1 uA into the pass gate at 10 mA, ff, 85 C in regulation, which moves VOUT
by 0.03 mV (above), and it is listed as an open item with its figure.
