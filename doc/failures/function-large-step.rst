Whole regulator: the function bench missed at the typical corner
================================================================

The first function bench at tt_1p20V_27C (schematic) gave 34 % at 0 pF and 3.1 % at 100 pF
against the 2 % limit. At 0 pF VOUT swung between 0.59 and 1.09 V in the 10 mA window after
the 1-to-10 mA step, which was the composite stage's inner loop on a limit cycle (see
cpt-limit-cycle). At 100 pF the zero-load window read 27 mV low, but that was the bench and
not the loop: its sink was scaled by the load profile, which was zero while disabled, so
VOUT floated up to 1.196 V through MP's leakage before EN, and at zero load only the
ladder's 10 uA pulled the 125 pF back down.

Both are mended. The inner loop has its own fix in cpt, and the bench now draws 1 mA through
its collapsing sink while disabled, so VOUT starts from 0 V as the bench means, and drops
the load to zero at EN. With both, ``signoff sim signoff/sigma_rail.toml function --corner
tt_1p20V_27C`` gives 0.127 % at 0 and 100 pF, no ringing left in any settled window, and a
highest VOUT of 0.8999 V during the zero-load wake into 100 pF (0.8990 V at 0 pF). The wake
from a VOUT left floating high is kept as a datasheet figure in benches/wake_float.sp.
