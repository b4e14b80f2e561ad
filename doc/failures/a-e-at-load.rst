A_E at 10 mA under the specification's 4
=========================================

The specification asks for A_E (pass gate over vgn) of 4 or more at 10 mA, 1.08 V, slow
corner. The design reads 1.29 at ss, -40 C, 1.08 V and 1.3 to 3.0 over every corner, temperature and
supply end at 10 mA (extracted core, ``make loop-gain``, design 845a5a0), the same on the
schematic and under the loop bench's drive or the composite sweep's. The composite table's
5.5 to 21.5 is from the design of a0bb6f8.

Cause. M5's current comes from the class-AB loop from VSS, which takes a fixed current from
cpt's diode. At 10 mA the gate is low, vgn falls, and M5 carries 0.08 uA at ss, -40 C, 1.08 V,
so gm5 times Rz is small. In a0bb6f8 vgp moved 9.6 times as far as vgn at 10 mA and the pull
path made up for it. With the load-following bias the amplifier's currents at 10 mA are 2.7 to
6.2 times their zero-load value, the cascodes XMNC2 and XMPC2 leave saturation, and vgp moves
only 0.6 to 0.84 times as far as vgn.

Effect. Margin and supply rejection at 10 mA hold (86 to 103 degrees, loop gain at 100 kHz of
28.7 to 33.8 dB), since neither depends on A_E above the dominant pole. The DC loop gain at
10 mA, 32 to 98 dB, is lower for it.

Fix. Not mended. M5's class-AB current was made fixed so that the load kick does not ring
(failure note kick-load-following), so a larger A_E at load must come from the pull path or
from Rz, and must be checked against the kick row.
