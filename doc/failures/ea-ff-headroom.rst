Error amplifier cascodes at ff and 85 C
=======================================

At ff_1p32V_85C the benches/blocks/ea.sp run puts the pmos cascode XMPC2 about 57 mV into triode (margin_pcas_mv = -57), and at ff, 85 C and 1.08 V the nmos cascode XMNC2 sits at its edge as well (-3 mV). The DC gain drops to 47 to 49 dB, against 62 to 65 dB at tt and ss.

The cause is the room above vgp. M7 (w=8u l=0.5u) leaves Vsg7 of only about 0.31 V at ff and 85 C, and the folding source and its cascode each need about 0.13 V there. The stacked-diode bias that sets vcp gives the folding source about 100 mV of spare drain voltage at ff but only 55 mV at ss, so its error goes the wrong way for this corner.

A fix considered first was a vcp bias that tracks the source's saturation voltage more closely, for example a replica of the source under a diode-connected replica of the cascode. Another option is a shorter or narrower M7 that keeps more Vsg7 at ff, paid for with headroom at ss, -40 C and 1.08 V.

Early runs also showed that the kit's nmos devices have a low intrinsic gain in weak inversion (gm·ro of 20 to 40 even at L = 2 um). A cascoded diode on the mirror's input side did not fit under vgn at ff, so that side is now a plain diode and only the output side is cascoded.

Mend
----

The bias that sets vcp was a stack of four pmos diodes of the cascode's length (0.5/1 um,
0.25 uA). At ff and 85 C the room between VIN and vgp is about 0.32 V, and the folding
source and its cascode share roughly 44 mV of spare voltage above their two saturation
voltages there, so the split of that spare is what matters. Trials with the
benches/blocks/ea.sp bench at ff 85 C 1.32 V, ff 85 C 1.08 V, tt, ss -40 C at 1.08 and
1.32 V (schematic; margins of the source and the pmos cascode in mV, then the lowest DC gain
over the five):

.. list-table::
   :header-rows: 1

   * - vcp diode stack
     - ff 1.32 V: source / cascode
     - ss -40 C 1.08 V: source
     - lowest gain
   * - four of 0.5/1 um (as drawn before)
     - 100 / -57
     - 56
     - 46.9 dB (ff 1.08 V)
   * - four narrowed to three of 0.3/1 um
     - 113 / -71
     - 71
     - 43.7 dB
   * - three of 0.5/1 um
     - 73 / -29
     - 36
     - 52.9 dB
   * - two of 0.5/1 um (chosen)
     - 38 / 8
     - 12
     - 58.2 dB (ff 1.08 V)
   * - three of 1/1 um
     - 24 / 22
     - 0
     - 59.3 dB

Two diodes in series put both devices in saturation at every corner of the five and lift
the lowest gain from 46.9 to 58.2 dB; three wide ones split the ff spare more evenly but
leave nothing for the source at ss and -40 C. The nmos cascode XMNC2 stays about 2 mV
inside its saturation voltage at ff, 85 C and 1.08 V (-2.9 mV before), where the gain is
still 58.2 dB.
