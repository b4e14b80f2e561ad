Core layout: new rows between the old ones
==========================================

The comparator, the wake kick's switches and the delayed release of vgp added 22 small
devices to the core. layout/core.py first placed them in a new nmos row between the second
nmos row and the first pmos row, and the pmos parts in the pass device's row. The rows then
no longer fit under xcout (the caps now start above the highest row, and the core grew from
230 to 335 um), and every net that joins an nmos row to a pmos row got a longer spine. On the
extracted core (sum of the extracted wiring capacitance) vgn went from 184 to 208 fF, vgp
from 90 to 104 fF, y from 53 to 77 fF and fa from 76 to 96 fF, and the comparator's node dy
had 97 fF. The load step at ss, 85 C, 1.08 V, 100 pF read 159.2 mV under and 169.1 mV over,
against 140.3 and 132.8 mV on the schematic.

Fix: the new nmos row went to the top, above the pass device's row, and the devices that
touch vgn, vgp or pa (XMKN, XMKS in the first row, XMSAX, XMKG1 and XMKG2 in the second) were
placed in rows where those nets already run. vgn is now 196 fF, vgp 96 fF, the gate 112 fF
(107 before the change), n2 and n8 48 fF. y and fa keep 27 and 18 fF more than before, from
XMYD on y and XMYR on fa in the top rows. The core is 154.2 um by 327.2 um.
