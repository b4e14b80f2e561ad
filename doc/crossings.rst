Block benches at the crossings
==============================

The sign-off corners move every model together: ss devices with wcs passives at 1.08 V and
-40 C, ff devices with bcs passives at 1.32 V and 85 C. Silicon does not have to follow them.
The MOS corner, the rppd and MIM corners, the supply and the temperature are independent, and a
block can hold at all three sign-off corners yet fail where they cross. For example, the bias
current is set by an rppd resistor, so slow devices with fast passives give a large current
through slow devices, and the foot switch of the ladder is weakest with slow devices at 1.08 V
and 85 C. We therefore ran each block's own bench and the whole regulator's load kick at the
crossings below, with the typical corner as the reference.

These are schematic runs (``spice/*.sp`` as they stand), made once by ``scripts/crossings.py``
outside CI. They are not sign-off rows, and CI does not rerun them.

How the runs are made
---------------------

The script writes one deck per bench and crossing into ``build/crossings/CROSSING/BENCH/`` and
heads it as the sign-off tool does: the kit's corner libraries, ``.option seed=1 method=gear
reltol=1e-4``, ``.temp`` and ``.param vdd=``, with the block netlists and the kit's standard
cells included by absolute path. Each run gets a ``.spiceinit`` that loads the OSDI models and
sets one thread. The diode models follow the MOS corner (``dio_ss``, ``dio_ff``, ``dio_tt``)
and the unused HBT models follow the passives. At most three ngspice runs go at a time.

A run fails the script when ngspice returns an error, an analysis aborts, an operating point is
not found, or a figure that the bench prints is missing or not a finite number. The run of
record had no such failure (99 runs, about 11 minutes on three cores)::

    python3 scripts/crossings.py

The block benches are those in ``benches/blocks/`` for bias, ea, enable, ladder and
trim_decoder. The load kick (``benches/kick.sp``) steps a 20 uA load on top of 0 and 10 mA,
with 0 and 100 pF, and prints ``ring_ratio``, the second deviation of VOUT over the first.
The project's bound is 0.23, the ringing of a two-pole loop with 45 degrees of phase margin.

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

Results
-------

.. include:: crossings_table.rst

The ea and enable benches contain no kit passives, so their figures depend only on the MOS
corner, the supply and the temperature. That is why ``fast_hot_low`` and
``fast_mos_slow_passives_1p08V_85C`` give the same ea and enable figures, as do ``slow_cold`` and
``slow_mos_fast_passives_1p08V_m40C``.

**bias.** The reference holds everywhere. It starts in 0.08 to 0.10 us after EN against the
0.5 us budget, starts with VIN ramps of 1 and 100 us, and its start-up branch leaves under
0.06 nA. Its own supply current is 2.68 uA at typical (budget 4 uA) and 1.67 to 3.75 uA over
the crossings. The output currents spread from 0.58 uA (slow_cold) to 1.53 uA (slow devices
with fast passives at 1.32 V and 85 C), 0.55 to 1.46 times typical. The sink's change between
0.35 V and 0.6 V reaches -2.3 % at that hot crossing, a little over the 2 % that the sink's
cascode was sized for.

**ea.** Headroom holds: VGN is 0.29 V or more (0.25 V needed at ff and 85 C), and Vgs5 + Vsg7
is 0.84 V at most (0.9 V allowed at ss, -40 C and 1.08 V). The cascodes do not hold at ff and
85 C. The pmos cascode XMPC2 sits 55 mV into triode at 1.08 V and 57 mV at 1.32 V, the nmos
cascode XMNC2 is 3 mV into triode at 1.08 V, and the DC gain falls to 47 to 49 dB against
59 to 68 dB elsewhere. This is the failure recorded for the sign-off fast corner (Error amplifier cascodes at ff and
85 C), and
the crossings show it depends only on ff and 85 C, whatever the passives and the supply. The
bench's slew time is 0.69 to 0.90 us against 1 us, but the bench slews 2.5 pF from an ideal
1 uA reference. Scaled to the 3.75 pF Miller capacitor of cpt and to the bias block's own
current at the same crossing, the estimate is 1.11 us at typical and 1.79 us at slow_cold. It is over the 1 us share of
the wake-up budget at typical, at every crossing at -40 C and with ff devices and wcs passives
at 85 C (1.04 to 1.79 us), and under it only where the bias current is high (0.74 to 0.88 us). At typical the
supply current less the reference is 10.10 uA, of which the class-AB control takes 2.18 uA
against its 2 uA share, so the ea and its control are 0.1 uA over their 10 uA together.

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
loop past the switch. The disabled ladder
draws 0.035 uA at most.

**trim_decoder.** Every output is right in every phase at every crossing, and the slowest
output settles 1.1 ns after its input edge (slow devices at 1.08 V), far inside the 10 ns
virtual clock.

**Load kick.** At 10 mA the regulator hardly rings (ring_ratio 0.063 at most), and at zero
load with 0 pF it stays at 0.09 or less. At zero load with 100 pF the ratio exceeds 0.23 already
at typical (0.28) and at every crossing at 85 C (0.34 to 0.42). The worst is slow devices with
fast passives at 1.32 V and 85 C (0.42) and ff with bcs passives at 1.08 V (0.41). At -40 C it
is 0.12 to 0.13 with wcs passives and 0.21 to 0.23 with bcs passives, so fast passives at -40 C
also reach the bound (0.231 at 1.08 V).

Open items
----------

* Regulator, zero load with 100 pF: ring_ratio 0.28 at typical and up to 0.42 at 85 C, against
  0.23. The loop at light load with the output capacitor needs more phase margin.
* ea at ff and 85 C, either supply and either passive corner: XMPC2 up to 57 mV and XMNC2 3 mV
  into triode, gain down to 47 dB.
* ea slew for wake-up: the estimate from the ea and bias benches is 1.04 to 1.79 us at typical,
  at -40 C and with ff devices and wcs passives at 85 C, against 1 us. It should be confirmed by the wake bench at slow_cold and
  fast_mos_slow_passives_1p08V_m40C.
* ea quiescent current at typical: class-AB control 2.18 uA against 2 uA, ea and control 0.1 uA
  over their share.
