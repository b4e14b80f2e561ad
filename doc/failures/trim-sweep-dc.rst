Trim sweep as one DC sweep of the code
======================================

To keep CI inside its time, the trim sweep bench was once rewritten as a single DC sweep:
one source stepped through the 32 codes, each bit taken from it by a behavioural source,
so that each code started from the previous code's solution instead of a fresh operating
point. On the product it gave the same figures at the typical corner as the 32 separate
operating points (steps 2.9039 mV, ends 0.85007 / 0.95037 V).

Failure
-------

In the whole CI run of that version the planted ladder fault (codes 5 and 6 wired to each
other's taps) stopped being caught: at the typical corner the sweep no longer converged
("Transient op failed, timestep too small", then "The operating point could not be simulated
successfully"), so trim_monotonic gave no value in one run of three, and a row without a
value is not a row that went from pass to fail. The run log shows the rppd resistors of the
ladder warned past their voltage range (vmax) at the failing step.

Cause
-----

A DC sweep carries each solution into the next point as its first guess. A code change is a
step of the whole decoder output and of the tap selection at once; with the taps of codes 5
and 6 crossed, the jump from code 4 to code 5 moves the feedback node and the loop's output
far from the previous point, and the continuation step from that guess did not converge,
nor did ngspice's fallbacks.

Fix
---

The sweep went back to one operating point for each code, set by alter on the five bit
sources in one loaded circuit (no reset): each point is solved from the start, as a
production tester would see it, and the planted fault is caught again. The price is time:
32 operating points for each corner. The CI time was recovered elsewhere (the trim bench's
transient and the load-step rows that ran one point twice).

Later the sweep became one transient in which the code counts up by one every 2 us, each
code read as the mean of the last 0.4 us of its window. It reads the same as the 32
operating points to 4 uV at tt and ff and to 6 uV at ss and -40 C (minimum step 2.8931
against 2.8959 mV there), in about half the time, and the planted fault gives a step of
-3.0 mV at tt (runs of the sign-off decks of both versions, extracted core).
