Load regulation at 85 C: the dropout detector conducts
======================================================

VOUT falls by 7.43 mV from zero load to 10 mA at ff, 85 C, 1.32 V and by 7.57 mV at 1.08 V
(extracted core, ``make loop-gain``, design 845a5a0), against the specification's 2.7 mV for
load regulation. tt at 85 C falls by 2.76 to 3.40 mV. At -40 C every corner stays under 0.33 mV.

Cause. The load-following bias raises the folding current through XMPT1 with MP's current, so
the folding node fa sits about 0.1 V further below VIN at 10 mA (0.31 V at ff, 85 C, 1.32 V).
The fa detector, XMSA1 and XMGA, has its gates on fa and a low threshold at ff and 85 C, so in
regulation at 10 mA it conducts 1.14 uA into vgp through XMSA2 and 1.34 uA into the pass gate.
Both act against the loop, which needs 5 mV of input error to cancel them, and fa's swing
through the same devices lowers the DC loop gain at 10 mA from 64.6 to 46.0 dB. With the
detector's gates tied to VIN the same runs fall by 0.25 mV at 1.32 V and 1.53 mV at 1.08 V, the
remainder set by the finite loop gain (32 dB at ff, 85 C, 1.08 V). The starved nmos cascode
XMNC2 (in triode at 10 mA) lowers that gain but is not what sets the 7.4 mV.

Fix. Not mended here. The cure is a detector that is off in regulation (a comparator on fa);
the table of VOUT from 0 to 10 mA in doc/loop_gain_table.rst gives its figure when
``make loop-gain`` is rerun on that design, with the detector's share beside it.
