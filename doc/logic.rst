Trim decoder logic
==================

The trim decoder (rtl/trim_decoder.sv) turns the 5-bit trim code into a one-hot select of
the ladder's 32 taps. Output sel[c] is high when en is high and the code equals c, and sel_n
is its complement, so with en low every transmission gate of the ladder is open whatever
the code. The block is combinational, has no clock and is supplied from VIN.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Load or source
   * - en
     - input
     - the enable buffer's inner enable (ena in the top level)
   * - trim[4:0]
     - input
     - the TRIM4..TRIM0 pins, 0 or VIN
   * - sel[31:0]
     - output
     - one NMOS gate of a ladder tap (w = 1 um, l = 0.5 um) and about 5 fF of wire
   * - sel_n[31:0]
     - output
     - one PMOS gate of a ladder tap (w = 2 um, l = 0.5 um) and about 5 fF of wire

Testbench
---------

rtl/tb/trim_decoder_tb.sv drives every code with en low and with en high, then toggles en
at every code from 31 down to 0, as at a wake with the trim already loaded (128 vectors).
Each vector is compared with a reference model that shifts a single one left by the code,
and sel and sel_n are compared as 4-state values, so an X or Z output counts as a
mismatch. The bench prints the number of mismatches as ``failures``.

scripts/logic_tb.py runs the bench twice, on the RTL and on the gate netlist that Yosys
makes from it with the same recipe as spice/trim_decoder.sp, and prints the sum. The kit's
cell models are read from a copy under build/ without their specify blocks, because Icarus
13 stops on their conditional edge paths and the bench needs no cell delays. Everything is
compiled under build/logic_tb/, and the script fails when iverilog or vvp fails or a figure
is missing.

Reset test
----------

rtl/tb/trim_decoder_reset_tb.sv holds en low from time zero while the trim pins first
float (Z) and then carry X, as on a tester before the trim is loaded. It then resolves one
pin at a time, loads every code, and finally raises en at code 16. After each of these 41
steps it counts the outputs of the 64 that are X or Z and prints the total as
``reset_unknowns``. With en low the decoder's outputs must not depend on the trim pins at
all, because the ladder is then disconnected and VOUT is off. The test runs on both views,
like the testbench.

Flow
----

scripts/flow.py runs the stock OpenROAD-flow-scripts from ``$FLOW_HOME`` on the ihp-sg13g2
platform with flow/config.mk and flow/constraint.sdc, and keeps all work under build/flow/
(``WORK_HOME``). The flow repairs timing at the slow and the fast corner (``CORNERS = slow
fast``) with 50 ps of hold margin. The floorplan is set by the 70 pins rather than the
cells, at 30 % utilisation, and the fillers are sg13g2_fill_1 and sg13g2_fill_2 only.

The decoder has no clock, so it is timed against a virtual clock:

.. list-table::
   :header-rows: 1
   :widths: 35 20 45

   * - Constraint
     - Value
     - Reason
   * - virtual clock vclk
     - 10 ns
     - the decode paths are timed from an input change to an output
   * - input delay on en and trim
     - 2 ns
     - enable buffer and pin drivers
   * - output delay on sel and sel_n
     - 2 ns
     - the ladder's switches, leaving 6 ns for the decode path
   * - input transition
     - 1 ns
     - the edges of the EN and TRIM sources in the benches
   * - load on each sel
     - 12 fF
     - 6.3 fF of NMOS gate plus 5 fF of wire
   * - load on each sel_n
     - 17 fF
     - 11.3 fF of PMOS gate plus 5 fF of wire

The gate capacitances are the largest over 0 to 1.32 V in the kit's typical MOS models.

After routing, OpenSTA reads the routed netlist and the parasitics that OpenRCX extracted
(6_final.v and 6_final.spef), with the kit's own sg13g2_stdcell Liberty at one corner at a
time: slow (1.08 V, 125 C) and fast (1.32 V, -40 C). Cell and net delays are derated by 1.05
on late paths and 0.95 on early paths. The script checks that all 64 outputs are timed and
fails on any missing report or figure that it cannot read. The routing violations are the
detailed router's final count, checked against its DRC report.

Hold slack is positive by construction. Launch and capture are the same edge of an ideal
virtual clock with no clock network, so the hold requirement at an output is minus the
output delay (-2 ns), while the earliest arrival is the 2 ns input delay plus a path delay
that cannot be negative. Hold slack is therefore at least 4 ns at any corner and derate.
Setup slack is the 6 ns budget less the slowest decode path, which runs from en through
its fanout buffers to an output (1.61 ns at the slow corner).

Results
-------

The figures below were printed by ``signoff sim signoff/sigma_rail.toml logic_tb`` and
``signoff sim signoff/sigma_rail.toml flow`` on this RTL.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Limit
   * - failures (RTL and gates)
     - 0
     - 0
   * - reset_unknowns (RTL and gates)
     - 0
     - 0
   * - route_violations
     - 0
     - 0
   * - setup_slack_slow_ns
     - 4.387 ns
     - 0 or more
   * - hold_slack_slow_ns
     - 4.698 ns
     - 0 or more
   * - setup_slack_fast_ns
     - 5.299 ns
     - 0 or more
   * - hold_slack_fast_ns
     - 4.307 ns
     - 0 or more

The flow and timing take about 85 s and 2 CPU-minutes. The routed block is 95.04 um
square with 85 logic cells and 78 buffers (70 port buffers that the flow inserts and 8 from
placement). Its leakage from the Liberty is 16 nA at 1.2 V and 25 C and 77 nA at the slow
corner's 125 C, against the 0.1 uA that the quiescent budget gives to the enable and the
logic together. The SPICE view that the regulator's benches simulate has no port buffers.

Planted fault
-------------

tests/faults/decoder_code_width.patch compares the code on four bits instead of five, so
codes 0 to 15 close two taps at once and codes 16 to 31 none. The testbench counts 128
failures on each view, and the fault entry requires that it fails logic_bench.
