Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
requirements and the plan. The table keeps each finding with the row or run of this
project that covers it. A second reading of the plan later added the cases R2-1 and R2-2.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - VGN and VGP held one pair of gate drops apart close a loop of four gate drops
       through VIN, so the M5, M7 and M8/M9 currents swing about 30-fold over the
       supply range.
     - serious
     - Translinear class-AB control in the error amplifier, referenced to each rail
       (floating NMOS and PMOS with stacked diodes), so VGP minus VGN floats with VIN.
     - The function bench prints ``i_m5_ua`` and ``i_m7_ua`` in its zero-load window;
       rows ``quiescent_current``, ``function_typ`` and ``function_all``.
   * - DR2
     - Zero load with 0 pF: the local loop VOUT, Cm, VGN, composite stage, VOUT has
       far more gain than its poles allow and oscillates.
     - serious
     - The shunt resistor Rz is about 112 kOhm at typical (rppd at the gate end, rhigh at
       node 2), so A_E is near 5 at zero load and falls with load, and 25 pF of MIM
       capacitance sits on VOUT inside cpt.
     - Row ``phase_margin`` at 0 and 100 pF; the function bench runs at 0 and 100 pF
       with a zero-load window and settled windows at 0.1, 1 and 10 mA, whose spread
       enters ``vout_error_pct``.
   * - DR3
     - Supply rejection at 100 kHz, 10 mA, slow corner at 1.08 V: the loop gain-bandwidth
       does not rise with load, so the plan fell short by a few dB.
     - serious
     - Gain-bandwidth of 1.8 to 2.8 MHz at the typical corner (gm1 of 65 to 77 uS against Cm of 3.75 pF).
     - Row ``psrr`` at both supply ends and temperatures; the loop bench prints
       ``gbw_mhz``.
   * - DR4
     - The output branch has no room between Vgs5 and VIN minus Vsg7 at the extremes.
     - serious
     - M5 is 3 um / 2 um and M7 16 um / 0.5 um, from a threshold sweep; low-voltage
       cascodes on both sides of the branch.
     - The error amplifier's own bench (``benches/blocks/ea.sp``) prints the cascode
       margins at each corner and supply end; ``function_all``.
   * - DR5
     - Rz carries a DC current that follows the pass gate, so M5 can starve at 10 mA.
     - moderate
     - Ib1 and Rz sized together. M5 is allowed to starve at 10 mA, which lowers A_E
       there and keeps the inner loop stable; A_E is about 2.7 at 10 mA at the typical corner.
     - The loop bench prints ``a_e_mag`` at every point; row ``psrr``.
   * - DR6
     - The foot switch carries the ladder current and is part of the ratio.
     - moderate
     - NMOS 15 um / 0.13 um, 43 to 60 Ohm over corners and the slow, hot crossing.
     - Rows ``vout_trimmed`` at 85 C and 1.08 V, ``disabled_pulldown``.
   * - DR7
     - The start-up figure measured from VIN at 95 % to VOUT within 1 % went negative.
     - moderate
     - Figure taken as the last time after VIN's 95 % point that VOUT is outside its band.
     - Row ``startup``; see also R2-2.
   * - DR8
     - A DC current sink has no valid state while MP is off.
     - moderate
     - 900 Ohm loads in the wake-up and start-up benches, and a sink that collapses
       below 0.1 V in the function bench, connected while disabled.
     - Benches ``wake``, ``startup`` and ``function``.
   * - DR9
     - The decoder has no clock, so its slack would be infinite.
     - moderate
     - Virtual clock of 10 ns with port delays and transmission-gate loads.
     - Not built yet: the decoder flow and its four slack rows are pending.
   * - DR10
     - Wake-up at the slow, cold corner is close to 3 us with Cm above about 6.5 pF.
     - moderate
     - Cm is 3.75 pF; the bias starts in about 0.1 us.
     - Row ``wake_up`` at every corner and both supply ends.
   * - R2-1
     - The loop bench breaks only at INP, so an unstable inner loop at 0.1 mA and 0 pF
       would pass ``pm_deg``.
     - serious
     - The function bench dwells at 0.1 mA and at 1 mA and counts any ringing left in
       those windows. A break at MP's gate cuts both loops, but the gate sits inside
       the drawn cell, so it is not probed in the product benches.
     - ``function_typ`` and ``function_all``; the gate break is an open item.
   * - R2-2
     - The start-up figure read 0 when VOUT never started or settled late.
     - serious
     - The figure is the last time VOUT is outside 1 % of its settled value, and a VOUT
       that settles more than 2 % from 0.9 V counts as never started (the whole run).
     - Row ``startup``.

Review of the first landed design
---------------------------------

The whole regulator as it first landed was read netlist by netlist, its function and wake
benches were run at the typical corner with inner nodes saved, and one whole sign-off run
covered every corner. Each finding below is kept with the run that covers it now. Figures are
from the schematic unless a row says extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - After the 1-to-10 mA step at 0 pF (typical corner) VOUT sat on a limit cycle near
       350 MHz, 0.59 to 1.09 V, because vgn followed VOUT almost one to one through Cm.
     - serious
     - A MIM capacitor from vgn to VSS (2.17 pF now) sets vgn's share of a VOUT swing
       near 0.6, and a MIM capacitor from VOUT to MP's gate (0.43 pF now) damps the inner loop at
       1 mA (failure notes cpt-limit-cycle and load-step-extracted, with the screening
       runs). The function bench settles at every corner with 0 and 100 pF (0.11 to
       0.35 %, extracted core).
     - Rows ``function_typ``, ``function_all`` and ``kick_ring`` at every corner; the
       gate break in doc/composite_analysis.
   * - RV2
     - The function bench let VOUT float up to 1.196 V before EN, so its zero-load window
       at 100 pF read 27 mV low; the wake glitch (vgn and vgp near VSS after EN) was not
       checked for overshoot from 0 V.
     - serious
     - The bench draws 1 mA through its collapsing sink while disabled and drops it at EN.
       It prints ``wake_peak_v`` (0.8999 V at tt into 100 pF, 0.9027 V worst, at ff),
       the wake and start-up benches print the inrush, and benches/wake_float.sp gives the
       wake from a VOUT left floating high as a datasheet figure.
     - Bench ``function``, ``wake``, ``startup``, ``wake_float``.
   * - RV3
     - The pending list held a row for every spec row, so a met row that regressed passed.
     - serious
     - One pending row for each row still missed, with its figure and corner.
     - signoff/pending; ``signoff run`` in CI.
   * - RV4
     - A run folder was committed.
     - moderate
     - Removed; run folders are ignored.
     - The repository.
   * - RV5
     - CI took 2680 s, mostly the 0 pF function run in its limit cycle.
     - moderate
     - The limit cycle is gone; the function bench runs in under a minute at each corner.
     - The time of .ci/run, in the closing record of each landing.
   * - RV6
     - Error amplifier at ff and 85 C: the PMOS cascode about 57 mV into triode, DC gain
       47 to 49 dB.
     - moderate
     - The vcp bias is two pmos diodes in series instead of four, which leaves the source
       and the cascode 38 and 8 mV above saturation at ff and 85 C and lifts the lowest
       DC gain from 46.9 to 58.2 dB (failure note ea-ff-headroom, with the trials).
     - benches/blocks/ea.sp at the crossings (doc/crossings).
   * - RV7
     - The loop and disabled benches typed the top level again with its wire loads.
     - moderate
     - scripts/top_netlist.py writes both bench wirings beside spice/sigma_rail.sp.
     - The generated files.
   * - RV8
     - The loop bench broke only at INP, so the inner loop's margin was never measured.
     - serious
     - The kick bench (20 uA kick, 10 ns edges) at 0, 0.1, 1 and 10 mA with 0 and 100 pF
       prints the ratio of the second to the first deviation of VOUT, bounded at 0.23 (the
       ringing of a two-pole loop with 45 degrees). It runs on the extracted core once the
       core is drawn. benches/blocks/gate_break.sp breaks both loops at MP's gate.
     - Row ``kick_ring`` at every corner; doc/composite_analysis.
   * - RV9
     - A_E near 2.7 and a gain-bandwidth of 1.3 MHz at 10 mA against 4 and 2 MHz planned.
     - moderate
     - Supply rejection and trimmed error hold at the slow corner (see the rows); the
       composite analysis gives A_E per corner and load.
     - Rows ``psrr`` and ``vout_trimmed``; doc/composite_analysis.
   * - RV10
     - Phase margin at zero load into 100 pF when hot: 32.6 degrees at ff, 85 C.
     - serious
     - A standing sink on VOUT that grows with temperature (a short-channel copy of a
       long-channel diode, 11 um wide, about 5.8 uA at tt and 27 C) keeps the output pole
       above the crossover (failure note zero-load-margin-hot, with the attempts before
       it). The thinnest point is now cold: 46.3 degrees at ff, -40 C, 1.32 V, zero load
       into 100 pF (loop bench, extracted core).
     - Row ``phase_margin`` at every corner and both temperatures; ``kick_ring``.
   * - RV11
     - Wake-up at ss and 1.08 V was 2.63 us of 3 us on the schematic.
     - moderate
     - 2.43 us on the extracted core (wake bench, ss, 1.08 V).
     - Row ``wake_up`` on the extracted core.
   * - RV12
     - The trim bench compared with > and <, which the control language takes as
       redirection, so 7 of 180 runs gave no value.
     - serious
     - Comparisons with gt and lt. The bench loads its circuit once and changes code,
       supply and temperature with alter and option, so that every run ends in a value and
       the part trimmed is the part measured; the row's loads run in one transient.
     - Row ``vout_trimmed``, every run giving a value.
   * - RV13
     - Load step at ss, -40 C, 1.32 V into 100 pF: RV1's limit cycle, read as 172 mV of
       undershoot.
     - serious
     - As RV1; the load-step bench prints ``settled_p2p_mv``, the peak-to-peak of its
       settled windows.
     - Rows ``load_undershoot`` and ``load_overshoot``; ``kick_ring``.

Review of the mended composite stage
------------------------------------

The mend of the extracted load step (xcvg down to 3.04 pF, 0.15 pF from VOUT to MP's gate,
M6 at 6 um, the sink at 11 um) and the two-diode cascode bias of the error amplifier
changed the loop's compensation, so the changed design was reviewed again by a reader who
had seen only the specification, the design and the composite analysis. Every finding
comes with the run that showed it, on the extracted core unless it says otherwise. The
design that answers them has xcvg at 2.17 pF (38 um square); its figures are from
``signoff sim`` runs of the named benches at the three corners.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV14
     - The load step missed at ss, 85 C, 1.08 V into 100 pF: 157.3 mV undershoot and
       155.6 mV overshoot (``load_step --corner ss_1p08V_m40C --at temp=85 --at
       vdd=1.08``). The specification's rows sweep only the supply, so the slow corner
       was only ever run at -40 C and the fast one at 85 C.
     - serious
     - xcvg from 3.04 to 2.17 pF, which xcg now allows without the inner loop ringing.
       The worst point is now 136.7 mV and 143.4 mV at ss, 85 C, 1.08 V (load_step at
       -40, 27 and 85 C, both supplies, three corners).
     - Rows ``load_undershoot_temps_tt``, ``_ss``, ``_ff`` and their ``load_overshoot``
       pairs of the project's own configuration: with the specification's rows, which run
       each corner at its own temperature, every temperature at every corner.
   * - RV15
     - Quiescent current 49.64 uA at tt against 50, not the 49.15 uA the first note gave
       (that was before the sink went to 11 um and the amplifier's bias changed).
     - moderate
     - Figures corrected in the notes. The margin stays at 0.36 uA (iq bench, tt); no
       current was added by the later change.
     - Row ``quiescent_current``.
   * - RV16
     - With no load capacitor the step overshot by 161.5 mV at ff, 85 C, 1.08 V (0 pF is
       inside the load range, but the specification's step is into 100 pF).
     - moderate
     - Not mended. With 2.17 pF the worst is 161.6 mV undershoot and 162.6 mV overshoot
       at ss, 85 C, 1.08 V; at 27 C and at -40 C with ff devices it holds.
     - Rows ``load_undershoot_0pf`` and ``load_overshoot_0pf`` of the project's own
       configuration, open in signoff/pending.
   * - RV17
     - No bench measured the dip after the load is released, while MP's gate sits at VIN:
       VOUT fell to 0.825 V at ss, 85 C, 1.08 V about 2 us after the release.
     - minor
     - The load-step bench prints ``release_dip_mv``; it is at most 72 mV into 100 pF and
       15 mV into 0 pF over the three corners and temperatures.
     - Bench ``load_step``, printed on every run.
   * - RV18
     - The amplifier's cascode margins are a few mV after the bias change, and nothing
       checked them with mismatch.
     - minor
     - Eight mismatch samples of benches/blocks/ea.sp (seeds 1 to 8, schematic): at ff,
       85 C, 1.08 V the nmos cascode reaches 12.8 mV inside saturation and the lowest gain
       is 55.2 dB; at ss, -40 C, 1.08 V the folding source reaches 4.3 mV inside and the
       lowest gain is 60.5 dB. The gain holds, so the stack stays.
     - ``vout_trimmed`` and ``psrr`` with their mismatch samples; doc/crossings.

The review also ran, and found within the limits: steps from 1 to 10 mA into 0 pF at three
corners (all settle), kicks at 0.3, 3 and 5 mA with 0 and 20 pF at tt (no ringing), the
kick at ff, -40 C, 1.32 V at zero load into 100 pF (0.219), wake-up and start-up at ss and
ff, and supply steps between 1.08 and 1.32 V in 100 ns at ff, 85 C (at most 70 mV, settling).
It did not run the phase-margin bench or any mixed corner.

Review of the drawn and modelled design
---------------------------------------

The design as it stood after the model, the trim procedure, the logic flow and the datasheet
landed was reviewed with one whole CI run on a fresh clone, every netlist read, the wake and a
recovery from dropout run with their inner nodes saved, and mismatch runs at the thinnest
points. The fixes changed the loop's bias and compensation, so the changed design was read
again by a fresh reviewer (next section). Figures are from the extracted core, from
``signoff sim`` runs of the named benches over their rows' points at the three corners, unless
a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV19
     - Phase margin at ff, -40 C, 1.32 V, zero load, 100 pF: 46.3 degrees nominal, 44.69 on
       the worst of 8 mismatch samples.
     - serious
     - The amplifier's tail runs at 3 uA at zero load instead of 5.3 uA, which lowers the
       zero-load gain-bandwidth against the complex pair, and a copy of MP's current raises
       the bias with the load (doc/composite_analysis.rst, zero-load stability). The hot sink
       shrinks from 11 to 6 um. Worst of 8 samples at the zero-load points now 46.5 degrees
       (ff, 85 C, 1.32 V).
     - Own row ``phase_margin_mismatch`` at every corner; ``phase_margin``.
   * - RV20
     - Quiescent current at tt: 49.64 uA nominal, up to 55.7 uA over 10 samples; 102.2 uA at
       ff, 85 C.
     - serious
     - The lower tail and folding currents and the smaller sink; M6/M9, set by the VIN
       class-AB loop, carries most of the remaining spread (doc/composite_iq_table.rst, run on the design before the class-AB split of the next review).
       Now 43.2 uA nominal and 39.3 to 48.0 uA over 20 samples at tt.
     - Own row ``quiescent_current_mismatch``; stretch rows of the current over
       temperature, in the datasheet.
   * - RV21
     - The wake slams the pass gate: 21 to 23 mA from VIN at ss, VOUT jumps to 0.6 V and
       falls back.
     - moderate
     - xcvg returns to en, so EN's edge kicks vgn to M5's threshold before the bias is up,
       xcw takes the step back from VOUT, and a slew boost on fb is open in a 3 us wake
       window (doc/wake_dropout.rst). Inrush now 1.10 to 1.44 mA; the end of the controlled
       ramp still overshoots by 13.8 to 46.2 mV, so the dip row is open.
     - Own rows ``wake_inrush`` (met) and ``wake_dip`` (pending); ``wake_up``.
   * - RV22
     - A fresh clone's ``make sim`` fails, because it does not build the layout it simulates.
     - serious
     - The sim target depends on the layout, and CI runs ``make sim`` before ``make test``.
     - .ci/run.
   * - RV23
     - The datasheet gives worst figures only.
     - moderate
     - scripts/datasheet_table.py writes minimum, typical and maximum with conditions, each
       from a named run, with the spread over mismatch and the current over temperature.
     - tests/test_datasheet_table.py; doc/datasheet.rst.
   * - RV24
     - The whole sign-off is about 10,000 CPU-seconds, the trim row alone 3,700.
     - serious
     - The trim row trims each of its 30 parts once and measures it at every supply,
       temperature and load in three transients; the kick and load-step decks use KLU.
     - The whole .ci/run time from its run folders (README).
   * - RV25
     - After dropout VOUT follows VIN back to 1.194 V at ss, -40 C.
     - serious
     - A detector on the folding node fa lifts vgp through a follower and pulls the pass
       gate up once VOUT is 80 to 100 mV high. Peak now 1.003 V at worst (ss, zero load,
       0 pF).
     - Own row ``dropout_peak`` at every corner.

The fixes traded against each other on the way, and the failure notes keep each trade: a
load-following bias that also scaled the class-AB currents rang at 0.438 at ff, 10 mA
(kick-load-following), a slew boost armed in regulation cost 2.6 degrees of zero-load margin
(wake-inrush), and the VSS class-AB loop on a fixed reference costs 16.5 mV of undershoot at
ss, 85 C, where the own row now reads 153.2 mV (load-step-low-tail, pending).

Review of the load-following bias, the wake window and the dropout detector
---------------------------------------------------------------------------

The load-following amplifier bias, the split class-AB references, the wake kick and window
and the dropout detector changed the loop's bias and compensation, so the design as it stands
was read by a reviewer who saw only the specification, the changed netlists and benches, and
the analysis (doc/composite_analysis.rst, doc/wake_dropout.rst). Figures are from the extracted
core, nominal sample, code 16; the trial decks were sign-off run folders with their corner
and temperature edited. None of the findings is mended yet; each stands in signoff/pending or
in this table with its direction.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV26
     - Load regulation at ff, 85 C: VOUT falls by 7.4 mV from zero load to 10 mA at 1.32 V
       and by 7.6 mV at 1.08 V (DC load sweep), against a 0.3 % budget; 2.76 mV at tt, 85 C.
       vcn follows ib_ea, so XMNC2's drain-source voltage falls from 0.245 to 0.039 V at
       10 mA and the DC gain at 10 mA drops to 46 dB. With xma3's drain moved to VIN the same
       sweep gives 0.40 mV.
     - moderate
     - Not mended. Feed XMPB (vcn), and check XMNP (vcp), from the fixed ib_cpt copy as
       XMPAB is, so that only the tail and the folding sources follow the load, and check the
       cascodes' headroom at ff, 85 C, 10 mA. XMPB alone on ib_cpt, tried once on the
       schematic there (function bench, 0 pF), made it worse: 12.1 mV.
     - ``function_all`` (0.93 % at ff) and ``vout_trimmed``; open item
       ``load-regulation-hot`` in signoff/pending.
   * - RV27
     - Line steps at zero load into 100 pF at ss, -40 C: VIN from 1.32 to 1.08 V in 100 ns
       lifts VOUT by 107.8 mV, then the dropout detector fires and VOUT dips by 47 mV;
       31.6 mV for a 1 us edge. With xcvg returned to VSS: 0.4 and 2.9 mV. At 10 mA the
       return to en is not worse.
     - moderate
     - Not mended. Give the kick a bottom plate that is quiet after the wake (xcvg's plate
       to VSS once the wake window closes), or bound line steps by a row.
     - Row ``line_step`` (the line budget of 27 mV), missed and in signoff/pending
       (doc/failures/line-step-kick-capacitor.rst).
   * - RV28
     - The analysis gave the zero-load margin of an earlier version (50.6 degrees extracted,
       49.5 over mismatch); the design as it stands reads 48.1 and 46.5 degrees.
     - minor
     - Corrected in the composite analysis.
     - ``phase_margin_mismatch``.
   * - RV29
     - The pending list still held the kick ring of an earlier version (0.438).
     - minor
     - Removed; the row reads 0.187 at worst.
     - ``kick_ring``.
   * - RV30
     - A 20 ns low pulse on EN at ss, -40 C, 1.08 V, 1 mA, 100 pF switches the regulator
       off for about 0.2 us: VOUT falls to 0.186 V and then overshoots by 26 mV (2.9 %),
       settling to 1 % in 0.73 us.
     - minor
     - Not mended. An EN deglitch, or the behaviour in the datasheet.
     - No row; the en_glitch bench, the datasheet's integration notes and open item
       ``en-glitch`` in signoff/pending.

The reviewer also ran, and found within the limits: the wake at ss, 1.08 V (2.23 us, 1.10 mA;
the window's node wk crosses 0.6 V 4.0 us after EN, after the wake has ended, and is reset
within about 10 ns by a disable), start-up with VIN ramped and EN tied high (1.90 us at ss, no
latch), the loop at ff at 16 points (48.1 degrees or more), the disabled state at ff, 85 C at
every code, the quiescent current over 20 samples at tt, and kicks at every load at ss and ff
(no limit cycle of the load-following bias). It did not run supply rejection, the load step,
the dropout bench, the wake at tt and ff, noise, the trim or the model.

Review of the margin work
-------------------------

The margin work (load-following bias, wake kick and window, dropout detector) was reviewed
again on its landed commit with a whole .ci/run on 2 cores, line steps at three corners, the
wake at ff, 1.32 V with its inner nodes saved, a 20-sample trim run and a fresh reader of the
netlists. The findings below were mended by the detector's comparator, the charge-sharing
kick and xcx (design notes in the error amplifier and composite netlists, failure notes
detector-comparator, core-rows-parasitics, load-step-vout-vgp and line-step-kick-capacitor).
Unless another run is named, the figure after the fix is from the whole ``signoff run
signoff/sigma_rail.toml`` of the changed design on the extracted core, and the CI run that the
README names repeats it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV31
     - Trimmed accuracy 1.31 % at worst and load regulation 7.4 mV at ff, 85 C, 1.32 V.
     - serious
     - The detector's vgp lift is switched off in regulation (RV38). vout_trimmed now reads
       0.46 % at worst (ff, VREF 0.582 V, sample 3) and load regulation 2.11 mV at worst over
       the trim row's 30 parts (ff, VREF 0.582 V, sample 4). The cascode's room under vgn was
       left alone, since load regulation no longer asks for it.
     - Own row ``load_regulation`` (2.7 mV, every corner, the trim row's parts);
       ``vout_trimmed``.
   * - RV32
     - A 0.24 V VIN step in 100 ns moved VOUT by up to 108 mV through xcvg on en.
     - serious
     - xcvg returns to VSS and the kick comes from xck, charged to VIN while disabled and
       shared onto vgn when EN rises. The zero-load excursions fell to 55.9 to 69.0 mV, but
       at 10 mA, 1.08 V the pass device in triode sets 110.2 mV at ss, and the row stays
       open with four recorded attempts.
     - Own row ``line_step``, in signoff/pending.
   * - RV33
     - load_undershoot_temps_ss, met before at 136.7 mV, stood in signoff/pending at 153.2 mV.
     - serious
     - xcx (0.94 pF, VOUT to vgp) lets M7 and M9 act on the first edge of the step. The row
       reads 145.1 / 146.4 mV under / over at ss, 85 C, 1.08 V and is out of signoff/pending.
     - ``load_undershoot_temps_ss`` and ``load_overshoot_temps_ss``.
   * - RV34
     - The wake ramp followed the process (3 V/us at ff), overshot by 44 mV and kicked vgp to
       1.49 V, above VIN.
     - moderate
     - vgp is held at VIN through the kick by XMGP on a delayed enable, with a sink that keeps
       it just below VIN, and XMSBR ends the slew boost as soon as fb returns. wake_dip reads
       8.75 mV at worst (ss, 1.32 V), vgn peaks at 0.38 to 0.46 V and vgp at VIN. vgp still
       rises 7 to 9 uV above VIN for about 0.1 ns at EN's edge, so the row of the gate peak
       stays open with that figure. The ramp is still set by the amplifier's slew, not by a
       reference soft start.
     - ``wake_dip``; own row ``wake_gate_peak``, in signoff/pending.
   * - RV38
     - The detector conducted in regulation: 1.14 uA into vgp and 1.34 uA into the gate at
       10 mA, ff, 85 C.
     - serious
     - The lift's supply sa is switched by a comparator on the fa cascode's current (XMYD on y
       against XMYR on fa), so it is at VSS in regulation at every load and corner. XMGA, the
       gate pull-up, is left on fa: switched, it cost 8 to 24 mV of load-release overshoot.
       Recovery from dropout peaks at 1.033 V.
     - Own row ``detector_idle`` (VIN less sa, at least 1 V, every corner and supply, zero
       load and 10 mA); ``dropout_peak``; open item ``detector-gate-pullup``.
   * - RV39
     - disabled_pulldown sensed only the ladder's branch.
     - moderate
     - The disabled bench forces VOUT to VIN and reads the whole current into the VOUT pin at
       each of the 32 codes; at VIN the pass device carries nothing and every pull-down path
       sees the highest VOUT it can. 0.056 uA at worst (ff, 85 C).
     - ``disabled_pulldown``.
   * - RV40
     - The analysis's A_E at 10 mA (5.5 to 21.5) disagreed with the loop bench's a_e_mag (1.29
       to 2.89).
     - moderate
     - The composite table was a sweep of an earlier design; on the same design and point
       the two agree within 3 %. A_E at 10 mA is under the plan's 4, which costs DC loop gain
       but not margin or supply rejection (composite analysis, A_E and the loop bench).
     - ``make loop-gain`` and its table; failure note a-e-at-load.

Review of the changed wake and detector
---------------------------------------

The wake kick from a capacitor charged while disabled (xck, XMKC, XMKS, XMKN), the hold of
vgp at VIN through the kick (XMGP released by enbd, ed, edb and eg, with the sink XMKG1 and
XMKG2), the comparator that switches the supply of the detector's vgp lift (XMYD, XMYR, dy,
dyn, sa), xcvg returned to VSS and the new xcx from VOUT to vgp were read by a reviewer who
saw only the specification, spice/ea.sp, spice/cpt.sp, spice/core.sp, spice/sigma_rail.sp,
layout/core.py and the sections "DC loop gain and headroom at full load", "Supply path" and
"A_E and the loop bench" of the composite analysis. Every figure is from the extracted core
with the other blocks as schematics, nominal sample, code 16, from ``signoff sim`` runs of
the named bench (output in build/review) or from copies of their run folders with more nodes
saved, an edited EN source or one edited device of the extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 27 20

   * - ID
     - Failing case
     - Severity
     - Direction
     - Covered by
   * - RV41
     - The line step still misses its row at all 12 points: VIN from 1.32 to 1.08 V and back in
       100 ns gives 61.4 to 110.2 mV at ss, 59.7 to 67.9 mV at tt and 55.9 to 69.0 mV at ff
       (``signoff sim signoff/sigma_rail.toml line_step --corner C -j 2``, extracted). The
       worst is ss, 10 mA, 100 pF, VIN falling, where VOUT drops to 0.787 V. At ss, zero load,
       100 pF the fall and rise give 32.8 and 61.4 mV. There vgp lags VIN by about 0.4 us
       (0.667 to 0.875 V from 7.5 to 8.0 us after the rising edge) because xcgp and xcx tie
       it to vgn and VOUT, so M7's gate-source voltage follows the step, n8 rises from 0.375
       to 0.579 V and M9 pulls the gate down. With xcx's vgp plate moved to VOUT in the
       extracted netlist the same point gives 15.2 and 52.7 mV, so xcx adds about 18 and
       9 mV and the rest is vgp's other VSS-referenced load.
     - major
     - Not mended. Give vgp a VIN-referenced path that outweighs xcgp and xcx at the step's
       rate, or bound the row's edge. The entry for this row in signoff/pending still gives
       127.8 mV and xcvg as the cause, which no longer holds.
     - Row ``line_step``.
   * - RV42
     - A short low pulse on EN (en_glitch bench, ss, -40 C, 1.08 V, 1 mA, 100 pF, extracted,
       pulse edited in the run folder): 6 ns takes VOUT up to 1.067 V, 170 mV above its
       settled value, and fires the dropout comparator (dy and sa reach 1.08 V), with
       recovery in 0.95 us; 3 ns gives 0.960 V and 0.770 V. The enbd chain is only partly
       reset by such a pulse (enbd 0.43 V at 6 ns), so the vgp hold does not engage
       (eg stays at 1.0 V or more), while enb is long enough to reset wk and reopen the wake
       window and the kick. 20 ns now takes VOUT to 0 V (0.60 us to recover) and 60 ns needs
       1.53 us, because every EN rise restarts the 0.1 to 0.4 us hold of vgp. Note that the
       bench starts enabled, so xck sits at 0.02 V and not at vgn's level as after a wake.
     - moderate
     - Not mended. Make the hold, the wake window and the kick restart from one reset that
       a pulse either completes or does not start (a deglitch on en ahead of all three).
     - No row. The en_glitch bench at 3, 6, 20 and 60 ns; open item ``en-glitch`` in
       signoff/pending, whose figures are of the earlier design.
   * - RV43
     - The wake overshoots more than recorded: at ff, 1.32 V VOUT peaks at 0.955 V (5.8 %)
       1.46 us after EN and wake_dip is 52.5 mV against 9 (21.8 mV at 1.08 V, 30.1 mV at tt,
       17.9 mV at ss), against the 46.2 mV in signoff/pending (``signoff sim
       signoff/sigma_rail.toml wake --corner C -j 2``, extracted). ``wake_gate_peak`` is
       still missed at tt and ss, by 8 to 10 uV, because XMGP holds vgp at exactly VIN and
       the kick lifts it by microvolts.
     - minor
     - Not mended. Update both entries of signoff/pending with the figures of this design.
       A hold at exactly VIN cannot meet a bound of 0 mV, so the sink must keep vgp below
       VIN until XMGP has let go, or the row's bound be read as a margin in the entry.
     - Rows ``wake_dip`` and ``wake_gate_peak``.
   * - RV44
     - The comment above xcw in spice/cpt.sp still says that xcvg returns to en and that the
       en edge lifts vgn, and gives xcw's 0.94 pF as a share of that edge, while xcvg now
       returns to VSS and the kick comes from xck.
     - minor
     - Rewrite the comment and give xcw's size against the charge-sharing kick.
     - The wake bench (wake_dip).

The reviewer also ran, and found within the limits: the wake at every corner and both supplies
(2.68 us at worst, ss, 1.08 V; inrush 1.07 to 1.43 mA; vgn's kick 0.38 to 0.46 V); EN taken low
again for 20 to 300 ns inside the vgp hold and inside the wake window at ff, 1.32 V (VOUT
peaks at 0.966 V at most, as in a plain wake, inrush 3.24 mA at most, vgp never above VIN,
settled 0.5 to 0.66 us after the last rise); the dropout comparator in regulation by a DC
sweep of a current from VIN into dy, which must exceed XMYR's own current by 2.1 to 2.6 uA at
10 mA and by 0.24 to 0.5 uA at zero load before sa rises (ss, tt and ff at -40 and 85 C,
1.08 and 1.32 V, the largest XMYR current being 0.43 uA at ff, 85 C, 1.32 V), a ratio of 6 or
more that XMYR's mismatch (5.7 mV at one sigma in the kit's model) cannot close; and kv after
the window, which follows vgn and then drifts up by leakage (0.7 mV/us at ff, 85 C) with
XMKS off, harmless until the next disable recharges it. It did not run the load step, the
loop, the kick, supply rejection, start-up with VIN ramped, the dropout bench, the disabled
and quiescent-current benches, noise, the trim, the model or any mismatch sample, so the
effect of xcx on the margin and on the inner loop is not checked here.

The findings of this review were handled as follows. RV41: two more attempts were run on the
extracted netlist of the whole run, 0.49 pF from the pass gate to VIN (no change) and up to
1 pF from vgp to VIN (zero load down to 42.6 to 51.7 mV, 10 mA at ss unchanged at 113.9 mV);
neither meets the row, and its entry in signoff/pending now gives this design's figures.
RV42: a 42 ns RC deglitch (rhigh and cap_cmim) in front of the enable stage's Schmitt
trigger was tried. It rejected low pulses of 20 ns at every corner, but its slow edge into the
trigger stopped two runs of the whole sign-off with "timestep too small" at the instant the
trigger switched (failure note en-deglitch), so it was taken out again. Not mended: the
behaviour is in the datasheet's integration notes, and open item ``en-glitch`` in
signoff/pending holds it. RV43: XMSBR ends the slew boost as
soon as fb returns, which brings wake_dip to 8.75 mV at worst; the gate peak stays open as
described under RV34. RV44: the comment was rewritten.


Changes after the reviews
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 64 30

   * - ID
     - Change
     - Covered by
   * - CH1
     - Rz is rppd at the gate end and rhigh at node 2, 18 fF across it, xcg 0.43 pF: the
       load step meets 150 mV with slow devices against bcs passives and trimmed at VREF
       0.582 V.
     - Rows ``load_*_bcs``, ``load_*_trimmed``.
