Benches: the operating point failed under .ac and .noise
========================================================

The first supply-rejection and noise decks used ``.ac`` and ``.noise`` lines, and both
stopped with "Too many iterations without convergence" at the typical corner. The same
circuit converged in the loop bench, which runs ``op`` from its control block first.

Two causes were found. The noise analysis needs an AC value on its input source, and
without one its own operating point failed. The batch ``.ac`` run also failed where an
``op`` in the control block ahead of it converged with gmin stepping. Both decks now run
``op`` first from the control block, and the noise deck gives VIN ``ac 1``.

Disabled state at ss, -40 C
---------------------------

With EN low at ss_1p08V_m40C on the extracted core, the operating point of the disabled
bench (both passes, VOUT open and VOUT forced to 0.9 V) and of the wake_float bench fails
Newton, gmin stepping and source stepping, and ngspice falls back to its transient
operating point. The disabled bench's forced pass at tt_1p20V_27C fails the same way, while
its open pass converges there. Their figures at those points therefore prove nothing. The
same failure is in the disabled bench as it was before VOUT's whole pin current was taken,
so it does not come from that change (``signoff sim signoff/sigma_rail.toml disabled
--corner tt_1p20V_27C,ss_1p08V_m40C,ff_1p32V_85C``, commit 845a5a0 and after).

An ``op`` alone on copies of the ss run folders did not converge with more iterations (itl1
1000, itl6 200, 50 gmin steps), rshunt of 1e15 Ohm, vntol of 1e-5 with abstol of 1e-11, or a
nodeset of VOUT at 0.65 V (disabled bench), nor with gmin of 1e-10 or 1e-15, abstol of
1e-14, or reltol of 1e-3 with and without abstol of 1e-11 (wake_float bench).
The cause is not found. Every other run of the disabled and wake_float benches, and every
run at ff, converges by gmin stepping.
