Block benches at the crossings
==============================

The sign-off corners move every model together: ss devices with wcs passives at 1.08 V and
-40 C, ff devices with bcs passives at 1.32 V and 85 C. Silicon does not have to follow them.
The MOS corner, the rppd and MIM corners, the supply and the temperature are independent, and a
block can hold at all three sign-off corners yet fail where they cross. For example, the bias
current is set by an rppd resistor, so slow devices with fast passives give a large current
through slow devices, and the foot switch of the ladder is weakest with slow devices at 1.08 V
and 85 C. We therefore ran each block's own bench, and the whole regulator's load kick and
wake-up, at the crossings below, with the typical corner as the reference.

These are schematic runs (``spice/*.sp`` as they stand, the whole regulator with the estimated
wire loads of its top level), made by ``scripts/crossings.py`` (``make crossings``) outside CI.
They are not sign-off rows, and CI does not rerun them.

How the runs are made
---------------------

The script writes one deck per bench and crossing into ``build/crossings/CROSSING/BENCH/`` and
heads it as the sign-off tool does: the kit's corner libraries, ``.option seed=1 method=gear
reltol=1e-4``, ``.temp`` and ``.param vdd=``, with the block netlists and the kit's standard
cells included by absolute path. Each run gets a ``.spiceinit`` that loads the OSDI models and
sets one thread. The diode models follow the MOS corner (``dio_ss``, ``dio_ff``, ``dio_tt``)
and the unused HBT models follow the passives. Up to eight of these single-thread runs go at
once (``--jobs``, at most the machine's cores), and the decks of the whole regulator start
first so that the tail of the queue is short.

A run fails the script when ngspice returns an error, an analysis aborts, an operating point is
not found, or a figure that the bench prints is missing or not a finite number. The run of
record had no such failure. Its count of runs and its minutes are in the first lines of the
table and at the end of the script's printout, which also lists every budget missed (110 runs
in 7.0 minutes, eight at a time)::

    python3 scripts/crossings.py

The block benches are those in ``benches/blocks/`` for bias, ea, enable, ladder and
trim_decoder. The whole regulator runs two benches. The load kick (``benches/kick.sp``) steps a
20 uA load on top of 0 and 10 mA, with 0 and 100 pF, and prints ``ring_ratio``, the second
deviation of VOUT over the first. The project's bound is 0.23, the ringing of a two-pole loop
with 45 degrees of phase margin. The wake bench (``benches/wake.sp``) raises EN with VOUT
discharged and 1 mA (900 Ohm) into 100 pF on it, and prints ``wake_us``, the time from EN
until VOUT stays within 1 % of its settled value, with the peak supply current after EN
(``inrush_ma``).

Budgets are those of the sigma-rail architecture (sections Budgets and Headroom). The quiescent current
split is defined at the typical corner, so it is judged only there. The other limits are judged
at every crossing.

.. list-table:: Limits applied by the script
   :header-rows: 1
   :widths: 18 42 40

   * - Block
     - Figure
     - Limit
   * - bias
     - start-up after EN, own supply current
     - 0.5 us at every crossing, 4 uA at typical
   * - ea
     - VGN (Vgs5), Vgs5 + Vsg7, worst saturation margin of the tail, pair, folding
       sources, cascodes, mirror and floating pair
     - 0.25 V or more, 0.9 V or less, 0 mV or more
   * - ea
     - slew time, Cm times 0.6 V over the slew current, from the bench and as an estimate
       with cpt's 3.75 pF and the bias block's current at the same crossing
     - 1 us
   * - ea
     - supply current less the 1 uA reference and the class-AB control, class-AB control
     - 8 uA and 2 uA at typical
   * - enable
     - hysteresis, 10 to 90 % edge of en and enb, static current, en after a VIN ramp with EN
       tied to VIN
     - above 0, 2 ns, 0.1 uA, 90 % of VIN
   * - ladder
     - foot switch, smallest step, VOUT at code 0 and 31 (VREF 0.6 V), current into the
       disabled ladder
     - 100 Ohm, above 0, 0.855 V or less and 0.945 V or more, 1 uA
   * - trim_decoder
     - wrong outputs, decode delay
     - none, 10 ns (the virtual clock)
   * - kick
     - ring_ratio
     - 0.23
   * - wake
     - EN to VOUT within 1 %, 1 mA into 100 pF
     - 3 us

Results
-------

.. include:: crossings_table.rst

The ea and enable benches contain no kit passives, so their figures depend only on the MOS
corner, the supply and the temperature. That is why ``fast_hot_low`` and
``fast_mos_slow_passives_1p08V_85C`` give the same ea and enable figures, as do ``slow_cold`` and
``slow_mos_fast_passives_1p08V_m40C``. The ea's slew estimate is the exception, because it
takes the bias block's current at the same crossing.

**bias.** The reference holds everywhere. It starts in 0.08 to 0.10 us after EN against the
0.5 us budget, starts with VIN ramps of 1 and 100 us, and its start-up branch leaves 0.06 nA at
most. Its own supply current is 2.68 uA at typical (budget 4 uA) and 1.67 to 3.75 uA over the
crossings, and it draws 0.08 uA at most while disabled. The output currents spread from 0.58 uA
(slow_cold) to 1.53 uA (fast_hot_low, and slow devices with fast passives at 1.32 V and 85 C),
0.55 to 1.46 times typical, and this spread is what moves the ea's slew estimate and the
wake-up below. The sink's change between 0.35 V and 0.6 V reaches -2.35 % with slow devices and
fast passives at 1.32 V and 85 C, a little over the 2 % that the sink's cascode was sized for.

**ea.** With the two-diode vcp bias (failure note ea-ff-headroom) every device of the error
amplifier is in saturation at nine of the eleven crossings, with a worst margin of 8 to 32 mV.
That worst device is mostly the folding source (12 mV at ss, 1.08 V and -40 C), and at ff, 85 C
and 1.32 V it is the pmos cascode XMPC2 (8 mV). The exception is the nmos cascode XMNC2 at ff,
85 C and 1.08 V, 2 mV inside its saturation voltage with either passive corner, where the DC
gain is still 58.2 dB. Over the crossings the gain is 58.2 to 68.6 dB, against 47 to 49 dB at
ff and 85 C before the mend. Headroom holds. VGN is 0.294 V or more (0.25 V needed at ff and
85 C), and Vgs5 + Vsg7 is 0.869 V at most, at ss, -40 C and 1.32 V (0.9 V allowed). gm1 is 58
to 91 uS and the systematic offset -2.2 to 0.8 mV.

The bench's own slew time is 0.72 to 0.94 us against 1 us, but the bench slews 2.5 pF from an
ideal 1 uA reference. Scaled to cpt's 3.75 pF Miller capacitor and to the bias block's current
at the same crossing, the estimate is 1.16 us at typical and 0.77 to 1.90 us over the
crossings. It is over the 1 us share of the wake-up budget at typical, at every crossing at
-40 C (1.28 to 1.90 us) and with ff devices and wcs passives at 85 C (1.09 and 1.18 us). It is
under it only where the bias current is high, at fast_hot_low and with slow devices and fast
passives at 85 C (0.77 to 0.93 us). The wake bench below runs the whole wake-up at the same
crossings.

At typical the ea draws 7.82 uA less the reference and the class-AB control (budget 8 uA), and
the control 2.18 uA against its 2 uA share, so together they take 10.00 uA of their 10 uA. Over
the crossings the two read 7.45 to 8.05 uA and 1.84 to 2.44 uA.

**enable.** The EN buffer works at every crossing. The rising threshold is 0.67 to 0.84 V, the
falling one 0.39 to 0.57 V, the hysteresis 212 to 341 mV, the edges of en and enb 0.42 ns at
most against 2 ns, and the static current 0.036 uA at most. With EN tied to VIN, en follows
VIN within 0.25 ns for both ramps.

**ladder.** The ladder holds. The foot switch is 60 Ohm at worst, with slow devices and fast
passives at 1.08 V and 85 C, against 100 Ohm. The ratio stays within 0.025 % of its ideal
value, every step rises (0.341 to 0.382 %), and VOUT spans 0.851 to 0.952 V over the codes at
VREF 0.6 V. The string current moves with the rppd corner from 9.08 to 11.07 uA. The tap switch
reaches 16.7 kOhm at ss, 1.08 V and -40 C, and VFB over VOUT stays within 0.65 dB of its
low-frequency value up to 10 MHz at every crossing, so the feed-forward capacitor carries the
loop past the switch. The disabled ladder draws 0.035 uA at most.

**trim_decoder.** Every output is right in every phase at every crossing, and the slowest
output settles 1.1 ns after its input edge (slow devices at 1.08 V), far inside the 10 ns
virtual clock.

**Wake-up.** The whole regulator wakes within 0.62 to 2.08 us of EN against the 3 us budget,
and VOUT settles at 0.897 to 0.901 V. It is slowest where it is cold and the bias current is
low (1.09 to 2.08 us at -40 C, 0.62 to 1.28 us at 85 C). The slowest crossing is slow_cold
(2.08 us, bias current 0.58 uA), followed by ff devices with wcs passives at 1.08 V and -40 C
(1.80 us, 0.68 uA). The inrush peaks at 7.5 to 25.3 mA, highest at -40 C with slow devices and
fast passives at 1.32 V.

After EN, VOUT first leaps about two thirds of the way within 0.2 us, and the ea then slews Cm
for the rest. Every wake-up is 0.12 to 0.34 us longer than in the run with xcvg at 3.04 pF
(slow_cold 1.74 us then). The typical deck run once more with xcvg put back to 3.04 pF gives
0.96 us against 1.13 us. There VOUT reaches 0.66 V in the first 0.2 us against 0.58 V with
2.17 pF, and both then climb at about 0.5 V/us, close to the rate of the ea's slew estimate
above. Most likely the larger share of VOUT's rise that now reaches vgn through Cm (k of 0.63
against 0.55, doc/composite_analysis) turns MP down sooner and ends the leap lower. These
figures are the whole regulator on the schematic with estimated wire loads. The sign-off row
``wake_up`` itself is judged on the extracted core at the three sign-off corners, where it
reads 2.43 us at worst (ss, 1.08 V).

**Load kick.** At zero load with 0 pF the regulator does not ring at any crossing (ring_ratio
0), and at 10 mA it stays at 0.063 or less with either load capacitor. The first dip for the
20 uA kick at 0 pF is 7.5 to 12.3 mV. Zero load into 100 pF is the thin case, as in
doc/composite_analysis. It reads 0.156 at typical and 0.05 to 0.11 at the crossings with ff
devices or wcs passives, but 0.18 to 0.214 with slow devices and fast passives, and the worst
(1.08 V and -40 C) lies 0.016 under the 0.23 bound. That is most likely a pairing that no
sign-off corner makes. The slow devices keep gm6 and gmp, and with them abs(p2,3), low, while
the fast passives give a smaller Cm and a larger bias current, and so a higher gain-bandwidth.
Lowering xcvg from 3.04 to 2.17 pF took 0.004 to 0.016 off every kick at zero load into 100 pF
(0.226 before at the worst crossing) and added at most 0.005 to the kicks at 10 mA, in line
with the composite sweep's margins. The first run of these crossings, before the standing sink
(failure notes zero-load-margin-hot and load-step-extracted), read 0.28 at typical and up to
0.42 at 85 C.

Open items
----------

The run of record misses three budgets, all of them block budgets of the error amplifier. The
whole regulator's rows in the table are met at every crossing, the kick with 0.214 at worst
against 0.23 and the wake-up with 2.08 us at worst against 3 us.

.. list-table:: Budgets missed
   :header-rows: 1
   :widths: 24 34 16 26

   * - Budget
     - Crossing
     - Figure
     - Whole regulator, same crossing
   * - ea slew estimate, 1 us
     - typical
     - 1.160 us
     - wake 1.133 us
   * - ea slew estimate, 1 us
     - slow_cold
     - 1.895 us
     - wake 2.075 us
   * - ea slew estimate, 1 us
     - fast_mos_slow_passives_1p08V_m40C
     - 1.882 us
     - wake 1.801 us
   * - ea slew estimate, 1 us
     - fast_mos_slow_passives_1p08V_85C
     - 1.180 us
     - wake 1.275 us
   * - ea slew estimate, 1 us
     - fast_mos_slow_passives_1p32V_m40C
     - 1.696 us
     - wake 1.453 us
   * - ea slew estimate, 1 us
     - fast_mos_slow_passives_1p32V_85C
     - 1.085 us
     - wake 1.069 us
   * - ea slew estimate, 1 us
     - slow_mos_fast_passives_1p08V_m40C
     - 1.471 us
     - wake 1.429 us
   * - ea slew estimate, 1 us
     - slow_mos_fast_passives_1p32V_m40C
     - 1.277 us
     - wake 1.087 us
   * - ea saturation margin, 0 mV
     - fast_hot_low
     - XMNC2 -2 mV
     - kick 0.104 (zero load, 100 pF), wake 0.813 us
   * - ea saturation margin, 0 mV
     - fast_mos_slow_passives_1p08V_85C
     - XMNC2 -2 mV
     - kick 0.057 (zero load, 100 pF), wake 1.275 us
   * - ea class-AB control, 2 uA at typical
     - typical
     - 2.18 uA
     - quiescent current 49.6 uA of 50 (extracted core)

* ea slew for wake-up. The estimate is the time to slew Cm over the whole 0.6 V, and at
  typical the wake bench shows the ea slewing at about that rate. The whole wake-up is shorter
  than the estimate at six of the eight crossings only because VOUT's first leap covers part of
  the way. With the smaller leap of the 2.17 pF design it is now longer at two of them,
  slow_cold (2.075 against 1.895 us) and ff devices with wcs passives at 1.08 V and 85 C (1.275
  against 1.180 us). The wake-up still keeps at least 0.92 us of its 3 us, so the whole
  regulator's row is not affected on the schematic. The slowest crossing, slow_cold, is the
  sign-off slow corner, where the ``wake_up`` row is judged on the extracted core and reads
  2.43 us, 0.57 us inside the budget.
* ea cascode at ff, 85 C and 1.08 V. XMNC2 sits 2 mV inside its saturation voltage with either
  passive corner, and the gain there is 58.2 dB, the lowest of the crossings. The kick and the
  wake-up at both crossings are well inside their bounds. The sign-off fast corner is at
  1.32 V, where the ea's worst margin is 8 mV.
* ea class-AB control at typical. It draws 2.18 uA against its 2 uA share, and the rest of the
  ea 7.82 uA of its 8 uA, so the two together sit on their 10 uA. The regulator's quiescent
  current is met (49.6 uA of 50 at tt, extracted core, failure note load-step-extracted), but
  only 0.4 uA is left.

The kick at zero load into 100 pF reads 0.214 with slow devices and fast passives at 1.08 V
and -40 C, 0.016 under the bound on the schematic. On the extracted core the same kick reads
0.189 at tt (load-step-extracted) against 0.156 here, so we ran that crossing once on the
extracted core as well: the sign-off kick deck of the ss corner (zero load, 100 pF, 1.08 V,
-40 C, extracted core) with the rppd, MIM and HBT libraries switched from wcs to bcs. It rings
at 0.247 (0.257 before xcvg came down to 2.17 pF), over the 0.23 bound, a phase margin of
about 43 degrees. Fast MIM capacitors shrink Cm and fast rppd raises the bias currents and
with them gm1, so the gain-bandwidth rises, while the standing sink that holds the output pole
at zero load is at its smallest when cold. This case is open in signoff/pending.
