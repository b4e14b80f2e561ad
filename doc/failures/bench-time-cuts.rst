Bench failures met while cutting CI time
========================================

CI had grown to 2003 s against its 30 minutes. Most of the time goes into operating points
(about 900 Newton iterations each, two thirds of every iteration in the decoder's 500
transistors) and into transient points. Each cut was compared with the longer bench on the
sign-off's own run folders before it went in; these are the ones that failed on the way.

Larger time steps in the kick bench
-----------------------------------

Letting the kick bench step at 2 or 3 ns instead of 1 ns halved its time and kept the ring
ratio at 100 pF (0.1889 and 0.1890 against 0.1888 at tt, no load), but at ss, -40 C, 0 pF and 1 mA it
read 0.065 at 2 ns and 0.050 at 3 ns against 0.075. The inner loop rings fast enough there
that the coarse step damps it, so the figure would read better than the circuit. The bench
keeps 1 ns and only starts its first kick earlier (0.2 us), with the same ring ratios.

Source stepping for every operating point
-----------------------------------------

``gminsteps=0`` (source stepping after the direct Newton attempt) needed about 40 % fewer
iterations at tt and ff, but on the loop bench at ss, -40 C, 1.08 V and 10 mA source
stepping failed and ngspice fell back, taking 3077 iterations against 1820. It was not put
into the sign-off's options. The model's own decks use it, where the bench fails loudly if
the fallback is ever needed.

A node called ``code``
----------------------

The first version of the trim deck with a stopped transient drove the five bits from one
source on a node named ``code``. After the row's transient, ``code`` in the control language
named that node's voltage vector of the new plot and not the code variable, so ``trim_code``
printed as a table of 236 values and signoff found no value. The node was renamed
(``code_level``), and the trim bench is now a Python command bench, which keeps its variables
in Python.

Measures with ``param`` under a control section
-----------------------------------------------

To write the load-step waveform for the datasheet, the deck first got a ``.control`` section
with ``run`` and ``wrdata`` beside its ``.meas`` lines. The ``.meas ... param=`` lines then
gave no value (``undershoot_mv=none``), and every load-step row read "not measured". The
measures moved into the control section as ``meas`` and ``let``, and gave the same figures as
before (136.70 and 143.37 mV at ss, 85 C, 1.08 V).

Load-step windows
-----------------

Cutting the load step from 13 to 9 us put its last window 3 us after the release, where VOUT
is still coming back from the release dip at 100 pF, and the settled peak-to-peak read
0.86 mV against 0.015 mV. The run is 10 us long, so the last window is again 4 us after the
release (0.026 mV), with the same undershoot and overshoot.

KLU on the transient decks
--------------------------

The transient decks were moved to the KLU solver after one point of each was run both ways
(``signoff sim`` at ss_1p08V_m40C, then the same run folder with ``.options klu``): every
printed figure of the kick, load-step, function, start-up and trim-sweep decks agreed to the
digits printed, the quiescent current to 0.003 % and the disabled current to 0.1 %, in 55 to
95 % of the CPU time. On the design with the load-following amplifier bias the iq deck then
failed its operating point at ss, -40 C ("timestep too small" after dynamic and true gmin
stepping, singular matrix at the ladder's tap nodes while EN is low), where the default solver
found it (22.38 uA). Every deck that starts disabled (iq, function, start-up, disabled) is back
on the default solver, and so are the trim sweep and the trim bench, whose runs had not been
checked with KLU on this design at every corner. The kick and load-step decks keep KLU: they
start enabled and ran every point of their rows at the three corners with it.
