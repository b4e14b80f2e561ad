Load step at ss, 85 C with the low zero-load tail
=================================================

With the amplifier's tail at 3 uA at zero load (it was 5.3 uA) and the load-following bias,
the 0-to-10 mA step into 100 pF at ss, 85 C, 1.08 V undershoots by 153.2 mV on the extracted
core (``signoff sim signoff/sigma_rail.toml load_step``, every corner and point of the rows),
against 136.7 mV before. The step starts from zero load, where the copy of MP's current is nil,
so for the first tens of nanoseconds the amplifier slews on its zero-load current and the
gate falls late. The specification's row, at ss and -40 C, is met (145.3 mV worst over the
three corners, at ff, 1.08 V), and so are the other temperatures of tt and ff.

Attempts, each on the schematic at ss, 85 C, 1.08 V, 100 pF (``signoff sim ... load_step
--schematic --corner ss_1p08V_m40C --at vdd=1.08 --at temp=85 --at cload=1e-10,0``), with the
kick at ff, 10 mA, 100 pF from the same design:

.. list-table::
   :header-rows: 1

   * - Design
     - Undershoot, mV
     - Kick ring at ff, 10 mA
   * - As kept: VSS class-AB loop on cpt's fixed diode, VIN loop following ib_ea
     - 138.8
     - 0
   * - Both class-AB loops following ib_ea
     - 125.1
     - 0.776
   * - VSS loop following ib_ea, VIN loop fixed
     - 129.2
     - 0.768
   * - Copy of MP's current mirrored 3:2 instead of 3:1
     - 142.5
     - 0.138
   * - Copy mirrored 1:1
     - 142.7
     - 0.296

An M5 current that follows the load is what speeds the step, and it is also what makes the
inner loop ring at 10 mA, so no split of the class-AB references meets both. A stronger copy
of MP's current makes the step worse. The row stays on the pending list with 153.2 mV. The
next lever is a boost of the tail that acts on the step itself (the fb detector of the wake
window, left open in regulation, cost 2.6 degrees of zero-load margin at ff, 85 C, so it
would need a threshold that regulation never reaches).
