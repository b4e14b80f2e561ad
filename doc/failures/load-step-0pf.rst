Load step with no load capacitor at 85 C
========================================

The project's rows load_undershoot_0pf and load_overshoot_0pf run the 0 to 10 mA step of
100 ns with no load capacitor at 85 C, where it is worst. On the design of a0bb6f8 the
extracted core gave 161.6 mV of undershoot and 162.6 mV of overshoot at ss, 85 C, 1.08 V
against 150 mV. Only the 25 pF under MP holds VOUT while the pass gate slews.

With the load-following amplifier bias the overshoot is met and the undershoot is not
(extracted core, ``signoff sim signoff/sigma_rail.toml load_step --corner ss_1p08V_m40C``):

.. list-table::
   :header-rows: 1

   * - ss, 85 C, no load capacitor
     - Undershoot, mV
     - Overshoot, mV
   * - a0bb6f8
     - 161.6
     - 162.6
   * - now, 1.08 V
     - 171.5
     - 120.5
   * - now, 1.32 V
     - 168.2
     - 83.0

The release got faster because the amplifier's bias, and with it the current that drives vgn
and vgp, is high at 10 mA when the load goes. The rise starts from zero load, where the
amplifier now idles at 3 uA of tail and its folding sources at 2 uA. The copy of MP's current
raises them only once MP has started to conduct, so during the first tens of nanoseconds the
gate is moved by the Miller path and the pull path alone. Into 100 pF the undershoot at ss,
85 C, 1.08 V is 144.0 mV, against 136.7 mV before, and still meets the limit.

Attempts at the undershoot with the load-following bias, each at ss, 85 C, 1.08 V, no load
capacitor, schematic (``signoff sim ... load_step --corner ss_1p08V_m40C --at temp=85 --at
vdd=1.08 --schematic``), 0 pF undershoot then overshoot:

.. list-table::
   :header-rows: 1

   * - Copy and mirror
     - Undershoot / overshoot, mV
     - Why not kept
   * - 0.15 by 0.13 um copy, 2:1 mirror of 1 um long devices
     - 125.0 / 115.4
     - the 0.15 um device fails Metal1 and contact rules in the layout's device drawing
   * - 0.5 by 0.13 um copy, 6:1 mirror of 1 um long devices
     - 138.4 / 113.8
     - slow mirror node
   * - 0.5 by 0.13 um copy, 2:1 mirror of 0.5 um long devices
     - 138.0 / 112.5
     - supply rejection at 1 kHz falls to -39.5 dB
   * - 0.5 by 0.13 um copy, 3:1 mirror of 0.5 um long devices (drawn)
     - 138.2 / 111.3
     - extracted: 171.5 / 120.5

The schematic reads the 0 pF undershoot 30 mV lower than the extracted core, so the best
attempt is not known to meet the row when drawn. The first attempt suggests that the amount of
the copy's current at the start of the step matters more than the mirror's ratio, so a copy
of 0.3 um drawn to the rules is the next trial, and a small standing boost of the amplifier
that turns on with VOUT's dip is the other. The undershoot row stays open with 171.5 mV.
