Error and noise model
=====================

The model gives the output voltage of a trimmed sigma-rail from a handful of parameters, and
every parameter is simulated at the corner being signed off, in the same bench run. With it we
trim 2000 drawn parts with the production trim procedure in under a second, where the
transistor-level trim bench affords five mismatch samples. The code is the package ``model/``,
and its command bench is ``scripts/model_bench.py`` (bench ``model``, rows ``model_yield`` and
``model_curve``).

The equation
------------

::

    VOUT = (VREF + Vos(T)) * ratio(code, T, VIN) + dV_load(Iload, T) + dV_line(VIN, T)

    ratio(code) = (sum of all units + R_foot) / (sum of the units below tap code + R_foot)

The string is drawn with 12 long and 4 short units above tap 0, 31 short units between the
taps, and 5 short and 26 long units below tap 31, then the foot switch. In the model each unit
is ``R_short(T)`` or ``R_long(T)`` times ``(1 + d_i)``, where ``d_i`` is drawn for every unit of
every part from a normal distribution with the sigma of its kind. The foot switch ``R_foot(T,
VIN)`` follows its gate drive, which is VIN.

The loop's offset is ``Vos(T) = Vos_sys(T) + Vos_mm + D_mm * (T - 27 C)``. The systematic part
``Vos_sys`` is simulated, and the mismatch offset ``Vos_mm`` and its drift ``D_mm`` are drawn for
each part. ``Vos`` holds everything that moves VOUT off VREF times the ratio at the trim's supply
and load: the input pair, the finite loop gain and the bias.

``dV_load`` is zero at 1 mA and ``dV_line`` is zero at 1.2 V, so the model is exact at the trim
point. Every term is simulated at -40, 27 and 85 C, at 1.08, 1.2 and 1.32 V and at 0, 1 and
10 mA, and is linear between these points. The two regulation terms are simulated at each
temperature, so only the cross term of load and supply is left out. The bench prints it as
``separable_residual_mv``, the largest difference at code 16 between the model and two extra
loop points at each temperature (1.08 V with 10 mA, 1.32 V with no load).

Where the parameters come from
------------------------------

Each parameter comes from a block run, a plain ngspice deck in ``benches/model/`` that the bench
fills in with the sign-off header (``$SIGNOFF_HEADER``) and the cells (``$SIGNOFF_NETLIST``).
Nothing is carried over from an earlier run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Printed as
     - Block run
   * - short and long unit over temperature
     - ``short_unit_ohm``, ``long_unit_ohm``
     - ``ladder.sp``: one ladder with VOUT held at 0.9 V and code 16 selected, at the three
       temperatures and three supplies. Each unit is its voltage drop over the string current,
       and the model takes the median of each kind.
   * - foot switch over temperature and supply
     - ``foot_ohm``
     - the same run, the foot node's voltage over the string current
   * - unit mismatch
     - ``short_unit_sigma_pct``, ``long_unit_sigma_pct``
     - ``ladder.sp`` with eight ladders and the mismatch libraries (seed 11), at 27 C and 1.2 V.
       Each unit is compared with itself in the nominal string.
   * - offset before trim, its drift, load and line regulation
     - ``offset_mv``, ``offset_drift_uv_per_k``, ``load_reg_mv_per_ma``, ``line_reg_mv_per_v``
     - ``loop.sp``: bias and core with an ideal divider at the ratio of the model's ladder at
       code 16 and a resistor that draws the ladder's current, 21 operating points
   * - offset and drift mismatch
     - ``offset_sigma_mv``, ``offset_drift_sigma_uv_per_k``
     - ``loop.sp`` with the mismatch libraries, one run for each of eight samples (seeds 12 to
       19), at the three temperatures. The drift of a sample is its slope from -40 to 85 C.
   * - output noise density
     - ``noise_nv_rthz`` (10 kHz), ``noise_uvrms`` (100 Hz to 100 kHz)
     - ``noise.sp``: bias, core and ladder at code 16 with the bench's 10 kOhm reference source,
       1 mA, ``.noise`` from 100 Hz to 100 kHz at the corner's own supply and temperature
   * - transistors' trim curve (typical corner only)
     - ``curve_error_mv``
     - ``sweep.sp``: the whole regulator as in the trim sweep bench, one operating point at each
       of the 32 codes

The core cell is drawn, so signoff hands its Magic extraction in ``$SIGNOFF_NETLIST``, and the
other cells as schematics. The extracted core is flat, with no error amplifier subcircuit, so the
loop runs take the whole core with the bias block and close the loop with an ideal divider. The
ideal divider and the resistor stand only in the bench, where they replace the ladder.

The loop, noise and sweep decks use ``.option noopiter gminsteps=0``, so that each operating
point is found by source stepping alone. For the whole regulator that takes about 450
iterations, against 830 for the default order of Newton and gmin stepping, and the sweep is most
of the bench's time. Each code still gets an operating point of its own, solved from the start,
for the reason given in the failure note "Trim sweep as one DC sweep of the code".

Mismatch in the kit
-------------------

The kit's corner libraries have a mismatch section beside each plain one (``mos_tt_mismatch``
beside ``mos_tt``, ``res_typ_mismatch`` beside ``res_typ``, and the same for the capacitor and HBT
libraries). There every device instance draws its own deviation when the netlist is expanded,
from ngspice's generator seeded by ``.option seed=N``: threshold, mobility, width and length of
each MOS device, and sheet resistance, width and length of each rppd resistor. The model rows
have no mismatch samples of their own, so the header from signoff loads the plain sections. The
bench writes a copy of the header for each sample with ``_mismatch`` added to the MOS, resistor,
capacitor and HBT sections and the seed set. The diode library has no mismatch section.

Eight ladders in one run are eight independent strings. The loop is run once for each sample,
because eight loops in one deck took about 10 s for each operating point, against 0.7 s for one.

Note that the kit's rppd mismatch draws are not centred on the plain model. At the typical
corner the eight strings came out 0.39 % (short unit) and 0.53 % (long unit) above nominal. The
shift is the same for every part, so it is no mismatch, and the sigma is taken about the mean.

Trim and yield
--------------

The bench draws 2000 parts with ``numpy.random.default_rng(7)``. Each part gets a VREF drawn
uniformly from 0.582 to 0.618 V, a deviation for every ladder unit, an offset and a drift. Each
part is trimmed by the production trim procedure (``trim.trim``) at 1.2 V, 27 C and 1 mA, reading
the model's VOUT. The trimmed part is then evaluated at all 27 combinations of supply, load and
temperature. The model is linear between these points, so its extremes lie on them. A part is
good when its worst error is within 1.5 % of 0.9 V, and a part that the procedure rejects counts
as bad. ``yield_pct`` is the share of good parts, and ``worst_part_pct`` the worst error of any
part.

Model against the transistors
-----------------------------

At the typical corner the bench also runs the whole regulator as the trim sweep bench does
(VIN 1.2 V, VREF 0.6 V through 10 kOhm, 1 mA, 27 C). ``curve_error_mv`` is the largest
difference between the transistors' VOUT and the model's, without mismatch, over the 32 codes.

The model's ladder is built from the median short and long units and the drawn count of units,
never from the sweep, so a unit drawn apart from the others is seen by the transistors only. On
copies of the tree at the typical corner, one trim unit drawn at twice its length gave
``curve_error_mv = 2.10`` at code 31, both between taps 20 and 21 (the planted fault
``tests/faults/ladder_unit_length.patch``) and between taps 14 and 15. A unit 1.5 times as long
(taps 14 to 15) gave 1.05 and is not caught, since it moves the curve by its extra resistance
over the whole string, 0.12 % of VOUT.

Results
-------

The figures below come from the model, with its parameters from block runs on the extracted
core and the schematics of the other cells. They were printed by ``signoff sim`` of bench
``model`` at each corner on this tree (``signoff sim signoff/sigma_rail.toml model --corner
NAME``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1p20V_27C
     - ss_1p08V_m40C
     - ff_1p32V_85C
   * - ``yield_pct`` (at least 99)
     - 100
     - 100
     - 100
   * - ``worst_part_pct``
     - 0.365
     - 0.393
     - 0.368
   * - ``curve_error_mv`` (at most 1.5)
     - 0.0028 (code 1)
     - not run
     - not run
   * - ``offset_mv``, systematic at 27 C
     - -0.631
     - -1.253
     - -0.167
   * - ``offset_sigma_mv``, at the input
     - 1.40
     - 1.46
     - 1.36
   * - ``offset_drift_uv_per_k``, systematic
     - 12.2
     - 13.5
     - 12.0
   * - ``offset_drift_sigma_uv_per_k``
     - 1.61
     - 1.78
     - 1.56
   * - ``short_unit_ohm`` / ``long_unit_ohm`` at 27 C
     - 216.1 / 2140.8
     - 236.0 / 2340.9
     - 196.3 / 1940.7
   * - ``foot_ohm`` at 27 C, 1.2 V
     - 43.4
     - 45.3
     - 43.0
   * - ``short_unit_sigma_pct`` / ``long_unit_sigma_pct``
     - 0.444 / 1.343
     - 0.447 / 1.351
     - 0.440 / 1.334
   * - ``step_mv`` at code 16
     - 3.249
     - 3.241
     - 3.256
   * - ``drift_ppm_per_k`` of VOUT, -40 to 85 C
     - 19.6
     - 21.8
     - 19.0
   * - ``load_reg_mv_per_ma`` at 27 C (worst temperature)
     - -0.0100 (-0.0174)
     - -0.0109 (-0.0171)
     - -0.0100 (-0.0231)
   * - ``line_reg_mv_per_v`` at 27 C (worst temperature)
     - 0.311 (0.503)
     - 0.457 (0.721)
     - 0.211 (0.361)
   * - ``separable_residual_mv``
     - 0.020
     - 0.017
     - 0.031
   * - ``noise_nv_rthz`` at 10 kHz
     - 125
     - 132
     - 127
   * - ``noise_uvrms``, 100 Hz to 100 kHz, estimate from .noise
     - 34.9
     - 37.6
     - 35.2

The drift of VOUT is mostly the loop's systematic offset drift times the ratio (12.2 uV/K times
1.5 is 20 ppm/K of 0.9 V). The trim bench on the transistors, with five mismatch samples at each
corner, supply, temperature and reference, reached 0.32 % at worst in a sign-off run, against
0.39 % for the worst of the model's 6000 parts.

The model's curve agrees with the transistors to 3 uV because both take the same ladder and the
same core. The agreement shows that the loop with an ideal divider and the ladder on its own add
up to the whole regulator, with nothing left between them at the trim point.

Cost
----

CPU seconds of each simulation, one thread, from the bench's own log (``command.log``) in the
runs above. The times vary by about a third from run to run with the load on the machine.

.. list-table::
   :header-rows: 1

   * - Run
     - tt_1p20V_27C
     - ss_1p08V_m40C
     - ff_1p32V_85C
   * - ladder, nominal (9 operating points)
     - 0.6
     - 0.6
     - 0.6
   * - ladder, eight strings with mismatch
     - 3.5
     - 2.5
     - 2.1
   * - loop, nominal (21 operating points)
     - 11.9
     - 21.5
     - 19.1
   * - loop, eight samples (3 operating points each)
     - 21.4
     - 17.9
     - 18.1
   * - noise
     - 3.8
     - 3.5
     - 2.3
   * - whole regulator, 32 codes
     - 82.6
     - not run
     - not run
   * - all simulations
     - 123.6
     - 45.9
     - 42.2

The whole bench, with signoff's start and the 2000 trims, took 126, 48 and 44 s. In a run of the
typical corner on a copy of the tree with one ladder unit drawn longer, the sweep took 122 s and
the bench 169 s.

What is not modelled
--------------------

- The cross term of load and supply (``separable_residual_mv``, at most 0.031 mV).
- Mismatch of the load and line regulation, of the foot switch (0.35 Ohm sigma in the ladder
  samples at the typical corner, about 2 ppm of VOUT) and of the units' temperature
  coefficients (the kit's rppd mismatch model has none).
- Any dependence of the offset on VREF's level, and VREF's own drift and noise.
- Leakage of the open tap switches, and wiring resistance in the string and the VOUT sense.
- The tester's accuracy in the trim readings.
- Process spread inside a corner: all parts of one run share the corner's process.
- Anything dynamic: load steps, wake-up, supply rejection. Noise is a parameter of the model
  and enters no yield.

Tests
-----

``tests/test_model_*.py`` hold the short tests of the code that reads simulation output and
takes the parameters: known answers for the ladder ratio (against the trim procedure's own
table), unit resistances, offset, drift, regulation slopes and noise; the worst of unequal values
in both orders for the curve error, the largest regulation slope and the worst condition of a
part; and missing, garbled or failed logs, headers and spectra, which must fail. ``make unit``
runs them with the project's other tests.
