EN deglitch that stopped the simulator
======================================

A short low pulse on EN turns the regulator off and restarts the wake: the delayed release of
vgp, the wake window and the kick (design review, RV42). A 42 ns RC filter in front of the
enable stage's Schmitt trigger (rhigh, w = 0.5 um, l = 14 um, about 42 kOhm, into 1 pF of
cap_cmim) rejected low pulses of 10 and 20 ns at every corner and both supplies, 30 to 40 ns at
tt and ss and 50 ns at ss (en_glitch bench, extracted core), and cost the wake about 0.1 us
(2.68 us at ss, 1.08 V).

In the whole sign-off of that design two of its runs stopped with "timestep too small, trouble
with node vref", each at the instant the trigger switched, about 50 ns after EN rose: the
quiescent current at tt, mismatch sample 11, and the trim bench at ff, VREF 0.618 V, sample 1.
The same iq run with the filter's capacitor reduced to 1 um square ran through. The slow edge
holds the trigger's input near its threshold while the trigger regenerates, and the solver
could not follow that at those samples.

Fix: the filter was taken out, and the enable stage is as before. EN pulses are handled in the
datasheet's integration notes, and the open item en-glitch stays. A deglitch that keeps the
trigger's input edge fast (a filter after a first, fast trigger, or a counter on a clock that
the chip already has) is the direction.
