The calibration logic in the stock flow
=======================================

raiband_cal is placed and routed on sky130hd by the stock OpenROAD flow, called through its own Makefile
with ``flow/config.mk`` as the design configuration and ``build/flow`` as its work folder. The flow reads
``rtl/raiband_cal.sv`` with ``flow/raiband_cal_clock_gate.v`` in place of the RTL clock gate. That view is
the kit's integrated clock gate (``sky130_fd_sc_hd__dlclkp_1``), which carries its own gating check, where
the RTL latch and AND gate would be synthesised as two separate cells. The flow repairs timing at the slow
and the fast Liberty corner together and ends with a routed, filled GDS.

``tclsh flow/run.tcl`` (or ``make flow``) runs the flow from the RTL every time, then times the routed
netlist with OpenSTA at each corner on its own, with the SPEF that the flow extracted and the derate of the
SDC. The flow bench, ``benches/flow.tcl``, runs that script, counts the violations, runs the gate-level
reset test and prints its figures. The script runs the flow with NUM_CORES set to 2.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
     - Used for
   * - slow
     - sky130_fd_sc_hd__ss_n40C_1v60
     - repair in the flow, flow.slack_slow_ns
   * - fast
     - sky130_fd_sc_hd__ff_n40C_1v95
     - repair in the flow, flow.slack_fast_ns

Synthesis maps to the typical Liberty, as the platform sets it. Both margins of the flow's repair
(HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN) are 0.1 ns. The flow maps the increment of the edge counter
without the kit's half adders (ADDER_MAP_FILE is empty), because their carry chain missed 4.5 ns at the
slow corner by 0.33 ns, while the logic that abc builds in its place meets it with about 1 ns to spare.

Constraints
-----------

The SDC is ``flow/raiband_cal.sdc``, and every setting below is taken from it.

.. list-table::
   :header-rows: 1

   * - Clock
     - Source
     - Period
     - Reason
   * - clk_ref
     - port clk_ref
     - 31.25 ns
     - the 32 MHz reference
   * - fdiv
     - port fdiv
     - 4.5 ns
     - FDIV peaks at 191 MHz (3055 MHz over 16, ff_cold at code 0), and 222 MHz is about 16% above
       that
   * - fdiv_gated
     - GCLK of the clock gate
     - 4.5 ns
     - a combinational generated clock of fdiv, the clock of the activity and edge counters

.. list-table::
   :header-rows: 1

   * - Port
     - Delay
     - Drive or load
   * - rst_n
     - 6.25 ns max and 1.0 ns min from clk_ref
     - sky130_fd_sc_hd__buf_2
   * - clk_ref, fdiv
     - none
     - sky130_fd_sc_hd__buf_2
   * - code[3:0], done
     - 6.25 ns max and 0 ns min to clk_ref
     - 10 fF

The neighbours are the divider, whose output cell is a buf_2, and the baseband, which launches rst_n and
reads done and code from its own clk_ref registers and keeps a fifth of the reference period for its side
of each path. The bank's code inputs are buf_2 cells, and 10 fF covers one such input and its wire.

Every cell and net delay is derated by 5%, early and late (``set_timing_derate -early 0.95 -late 1.05``).
The derate is part of the SDC, so the flow repairs with it too.

Reset and clear
---------------

The edge counter is cleared by count_clear on the same clk_ref edge that reads the count into code. The
path from count_clear through the counter's clear pin and on to code is therefore a clk_ref hold path. It
is timed only with OpenSTA's clear and preset arcs enabled, which ``flow/timer.tcl`` does in every OpenROAD
step of the flow (PLATFORM_TCL) and in the timing script. With those arcs, the assertion of rst_n also reaches
every register's output through its clear or preset pin. That fall is declared false through the
synchronised reset net, because the assertion comes without a clock and holds every register until the
release. The release is timed as recovery and removal against clk_ref.

Crossings
---------

Each crossing keeps a bound of one fdiv period (``set_max_delay 4.5 -ignore_clock_latency``) and loses its
hold check.

.. list-table::
   :header-rows: 1

   * - From
     - To
     - Why a bound is enough
   * - run (clk_ref)
     - run_sync (fdiv)
     - two flops resynchronise it
   * - window (clk_ref)
     - window_sync (fdiv_gated)
     - two flops resynchronise it at both ends, so the window keeps its length
   * - activity_gray (fdiv_gated)
     - activity_meta (clk_ref)
     - the count is gray, so at most one bit moves while clk_ref samples it
   * - edge_count (fdiv_gated)
     - code (clk_ref)
     - the count is read a reference cycle after the window closes, and its last step comes at most
       25 ns after the close, which leaves 6.25 ns for the path
   * - count_clear (clk_ref)
     - edge_count clear pins
     - the clear is released while window_sync still holds the counter
   * - reset release (clk_ref)
     - run_sync, window_sync, activity_gray
     - the registers leave reset while the clock gate is closed or their input is at its reset value

The activity counter's registers are found in the SDC from the fanin of activity_meta, because synthesis
renames three of them. The path from count_clear through the clear into the counter's own next state is
false, because the counter stays cleared while count_clear is high.

Violations and the gate-level test
----------------------------------

flow.violations adds three counts: the detailed router's DRC violations (its report, which must agree
with the count in its log), the antenna net violations of the check after detailed routing, and the
slew, capacitance and fanout violations that the flow reports at its end. A missing report or line stops
the bench with exit status 1.

The gate-level test (``tb/raiband_cal_gate_tb.sv``) runs the final netlist with the kit's functional cell
models in Icarus, each flop with 0.1 ns from clock to output (UNIT_DELAY). The stimulus is that of the RTL
reset test: four instances, with fdiv running, starting late, dead low and dead high. Any unknown output
bit on a clk_ref edge after reset counts. No reset reaches the clock gate's latch, and the latch loads only
while fdiv is low. For the dead-high instance the models therefore keep it unknown for the whole run and
the counters behind it turn unknown on their first data change, while the silicon holds 0 or 1 and the
gated clock stays still. The test sets the latch's power-up value from +latch=0 or +latch=1 until fdiv
first falls, and the bench runs both values and adds their counts. Without that setting the dead-high
instance gives 3873 unknown output bits.

Results
-------

The run of ``tclsh benches/flow.tcl`` on commit c4362ef gave the figures below. It took 3 min 47 s and
5.2 min of CPU time (user and system), about 175 s of it in the flow's steps, most of them in global and
detailed routing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - flow.violations
     - 0 (routing 0, antenna 0, slew, capacitance and fanout 0)
     - at most 0
   * - flow.slack_slow_ns
     - 0.161 (setup 0.987, hold 0.161)
     - at least 0
   * - flow.slack_fast_ns
     - 0.118 (setup 3.547, hold 0.118)
     - at least 0
   * - flow.gate_unknown_outputs
     - 0, with the latch at 0 and at 1
     -
   * - flow.cells
     - 212, without taps and fillers
     -
   * - flow.core_area_um2
     - 6906.62, with 2787.67 um2 of cells and taps (CORE_UTILIZATION is 30)
     -

The worst setup path at the slow corner is the edge counter's increment in the fdiv_gated domain. The
worst hold figures at both corners are removal checks of the synchronised reset at clk_ref registers.
Every gate-level instance ends with the code of the RTL reset test (1111, 1111, 1000 and 1000) and done
high.
