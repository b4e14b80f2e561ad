Production trim
===============

VOUT is VREF times the ratio of the feedback ladder at the selected tap. Code c closes the
transmission gate of tap c, and each code up moves the tap one 216 Ohm unit towards the foot,
so VOUT rises by about 0.36 %. The part is trimmed once, at 1.2 V, 27 C and 1 mA, and the code
then stays for every supply, load and temperature.

The procedure
-------------

The trim takes at most three readings of VOUT:

#. Set code 16 and read VOUT.
#. Scale that reading by the nominal step table to every code, and pick the code whose scaled
   VOUT lies nearest 0.9 V. When 0.9 V lies beyond the range of the codes, the pick is code 0
   or 31.
#. Set the picked code and read VOUT again. If it is at least half a nominal step from 0.9 V,
   read the neighbouring code one step towards 0.9 V and keep whichever of the two is nearer.
   If there is no neighbour (the pick is 0 or 31), the pick stays.

The correction is one step and no more. It covers a pick that is off because the part's own
steps differ from the nominal ones. A reading that is missing, not a real number (a string is
refused too), not finite, or outside 0.5 to 1.3 V stops the trim with ``TrimError`` and a
message that names the code. Such a reading means a broken contact or a dead part, and the
tester must not bin it as trimmed.

The step table is the ladder as drawn at tt. The string is 90003 Ohm from VOUT to ground: 26544
Ohm above tap 0, 31 short units of 216 Ohm between the taps, and 56763 Ohm below tap 31 with
the 43 Ohm of the foot switch. At code c the ratio is 90003 / (56763 + (31 - c) x 216). Half a
step is taken around the picked code and scaled to 0.9 V.

.. list-table:: Nominal step table
   :header-rows: 1

   * - Code
     - Ratio
     - VOUT at VREF 0.6 V
     - Step
     - Half step at 0.9 V
   * - 0
     - 1.418286
     - 0.850971 V
     - 0.342 %
     - 1.537 mV
   * - 16
     - 1.499975
     - 0.899985 V
     - 0.361 %
     - 1.620 mV
   * - 31
     - 1.585593
     - 0.951356 V
     - 0.381 %
     - 1.706 mV

For example, a part with VREF 1.5 % low (0.591 V) reads 0.886485 V at code 16. Scaled by the
table, code 20 gives 0.89944 V and code 21 gives 0.90273 V, so code 20 is picked. If the part
then reads 0.8994 V at code 20, that is within 1.64 mV (half a step there) and the trim ends
with two readings.

One procedure for the tester, the model and the transistors
-----------------------------------------------------------

The procedure is one Python function, ``trim(measure)`` in the package ``trim``. Each user hands
in its own ``measure(code)``, which sets the code and returns VOUT in volts. The function
returns the code, its VOUT, the list of readings and the error from 0.9 V.

.. list-table::
   :header-rows: 1

   * - User
     - What ``measure(code)`` does
   * - Tester
     - drives TRIM4..TRIM0 and reads VOUT at 1.2 V, 27 C and 1 mA
   * - Error and noise model
     - returns the modelled part's VOUT at that code
   * - Transistor bench (``scripts/trim_bench.py``)
     - alters the five code sources of the bench in a stopped transient, resumes it, and
       reads VOUT once the code has settled

The transistor bench is the sign-off's command bench ``trim``. It builds one circuit from the
sign-off's header and netlist, the top level ``spice/sigma_rail.sp`` and the bench sources
(VREF through 10 kOhm and 0.5 pF, EN and the code through 1 kOhm, and a 1 mA load), and loads it
once into the shared ngspice library. The procedure runs against that circuit at 1.2 V and
27 C, in one transient at 1 mA that stops for each reading: code 16 is read at the operating
point (0.2 us in), every later code 3 us after it was set.

The trimmed part is then measured once at every condition of the row, as a tester meets a
part: one transient of 20.5 us at each of -40, 27 and 85 C. At 1.08 V the load steps from
1 mA to zero and then to 10 mA; VIN then ramps to 1.32 V at 10 mA, and the load steps back to
zero and to 1 mA. Every ramp takes 1 us, and VOUT is averaged over the last 0.5 us of the 3 us
after each ramp. The bench prints the 18 averages (``v_1080_m40_1ma`` and so on), the largest
change between zero and 10 mA at any supply and temperature (``load_regulation_mv``), the
largest change between 1.08 and 1.32 V at any temperature and load (``line_regulation_mv``),
and ``vout_error_pct``, the worst of the 18 from 0.9 V. A run is one mismatch sample and one
VREF, so the row's 30 runs are 30 parts, each trimmed once.

VIN ramps inside the transient because a fresh operating point at 1.32 V costs more than the
ramp, and at ss, -40 C it needed dynamic gmin stepping (50 s of CPU time on one run). On
mismatch sample 1 at tt with VREF 0.582 V the ramped transient gave every one of the 18
averages within 0.1 uV of a version that ran a separate transient with its own operating point
at each supply. KLU gave the same code and the same 18 averages to the last digit as the default solver on
that sample and on the nominal part at ss with VREF 0.618 V, in about two thirds of the CPU
time, but the bench stays on the default solver: on the iq bench KLU failed an operating point
at ss, -40 C that the default solver found (failure note bench-time-cuts).
Code, supply and temperature change only by ``alter`` and
``option``, never by ``reset``, because a reset reads the netlist again and could draw a new
mismatch sample, so the part measured would not be the part trimmed. Any ngspice error, an
analysis that makes no new plot or runs at the wrong temperature, a missing or non-finite value,
or a reading that the procedure refuses ends the bench with a non-zero exit.

Note that the shared library reads its start-up file (``.spiceinit``) from the working folder
and not from the folder that signoff names, so the bench starts ngspice in that folder and then
checks that it runs on one thread.

The row was first measured by an ngspice deck that ran the same steps in its control
language, with a fixed half step of 1.62 mV and one operating point for each reading. We ran
both, the command then also reading at operating points, on 21 points of the row (13 at tt,
4 at ss at 85 C and 1.08 V, 4 at ff at -40 C and 1.32 V, over both VREF values and mismatch
samples 1 to 3). Every ``vout_error_pct`` agreed to the last digit printed, and so did the code
and the three window averages at the 17 points where the deck's log was at hand. In five runs
side by side on the same loaded machine, the command took 20 to 28 s of CPU time and the deck
20 to 34 s. The row then had 180 runs, and it was not run whole with the command at the time. The two can still
differ on a rare part, because the command's half step is the nominal one at the picked code
(1.54 to 1.71 mV). A pick that misses by an amount between the two thresholds is then
corrected by one and not by the other. None of the 21 points did.

The readings were then moved from operating points into the stopped transient, which needs
one operating point for the whole trim instead of one for each reading, about a sixth fewer
iterations in all (2542 against 3029 on a run at ss, -40 C, 1.08 V and VREF 0.582 V). On that
point without mismatch the command read 0.8709878 V at code 16 and 0.9001182 V at code 25, and
gave the same code and the same three window averages as the deck. A deck with the same stopped
transient gave the same codes and window averages as the operating-point deck at four points
with mismatch (ss at -40 and 85 C, tt at -40 C, ff at 85 C).

Tests
-----

``tests/test_trim_procedure.py`` holds known answers on parts made in Python, each a table of
VOUT against code that also records the codes read:

* the nominal table at codes 0, 16 and 31, every step between 0.340 and 0.381 %, the half step
  at codes 16 and 20, and the unit counts against those of ``scripts/ladder_netlist.py``,
* parts with only a reference error, which need codes below, at and above 16, reach codes 0
  and 31 exactly, and lie beyond both ends (clamped, with no read outside 0 to 31),
* parts whose steps differ from the table, so the first pick misses and the correction goes up
  or down, including unequal steps below and above code 16 in both orders, a correction that
  stops after one step although a better code exists, an error just under half a step that is
  kept, one between half and a whole step that is corrected in each direction, and a worse
  neighbour in each direction that is not taken,
* readings that are None, strings (numeric ones too), bytes, booleans, complex, NaN, infinite,
  or outside 0.5 to 1.3 V, each of which must raise ``TrimError``, at code 16 and at the later
  readings.

Each case checks the code, VOUT, the error and the exact sequence of codes read. The cases are
``unittest`` classes, so both runners take them::

    python3 -m pytest -q tests/test_trim_procedure.py
    python3 -m unittest discover -s tests

The suite was also run against 21 copies of the procedure, each with one slip (among them the
neighbour on the wrong side or two steps away, the half step doubled or halved, the tap count
off by one, the ratio inverted, the foot left out, NaN let through and the worse reading kept).
Each copy failed it.
