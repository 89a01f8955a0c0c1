Control logic flow
==================

The control logic (kahla_ctrl) is placed and routed by the kit's stock OpenROAD-flow-scripts
flow on sky130hd. ``flow/run.sh`` calls the flow's Makefile with flow/config.mk and the SDC
flow/kahla_ctrl.sdc, and writes every result, log and report under the work folder it is
given (``make flow`` uses build/flow). The flow bench of signoff runs the same script in its
own run folder, reads the routed checks and the slack of both corners, and then runs the
logic bench and the reset test on the synthesized netlist.

The figures below are from ``signoff sim signoff/kahla.toml flow --out build/signoff/flow``
at revision 0b50bd4. The same command at 9934fff, and ``make flow`` on the same files,
gave the same figures.

Settings
--------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - HDL front end
     - slang (``SYNTH_HDL_FRONTEND = slang``), the read_slang built into Yosys
   * - Corners
     - slow: sky130_fd_sc_hd__ss_n40C_1v60, fast: sky130_fd_sc_hd__ff_n40C_1v95
   * - Derate
     - 0.95 early, 1.05 late, on cells and nets
   * - Clock
     - clk, 390.625 ns (2.56 MHz), 0.25 ns uncertainty
   * - Input and output delays
     - 20% of the period (78.125 ns) from the rising edge; comp also from the falling edge
   * - Input drive and output load
     - sky130_fd_sc_hd__buf_2 on every input, 20 fF on every output
   * - Hold repair margin
     - 0.1 ns (``HOLD_SLACK_MARGIN``)
   * - Floorplan
     - 40% core utilization, square core, 2 um core margin

The flow repairs and times both corners in one session, so setup and hold are each the worst
over the two. At 1.60 V the kit's cells are slower at -40 C than at 100 C (an inv_1 rise
takes 38 ps against 31 ps in the first table entry), so the cold view is the slow corner. Of
the two 1.95 V views, the cold one has the faster flop clock-to-output (dfrtp_1, 176 ps
against 188 ps), which decides the hold of the short flop-to-flop paths, although inv_1
and nor2_1 are a little faster hot. Both clock edges are timed, and no path is declared false.

wake and comp pass through two-flop synchronizers, and rst_n clears the flops directly.
Their input delays bound only the paths into the first synchronizer stage and, for rst_n,
the recovery and removal checks.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Die
     - 79.5 um x 79.5 um (6326 um2), core 5507 um2, 27 rows
   * - Cells after synthesis
     - 223 (50 flip-flops, two of them on the falling edge), 2282 um2
   * - Cells after routing
     - 274 and 72 tap cells, 54% utilization
   * - Detailed-route DRC violations
     - 0
   * - Antenna violations
     - 0
   * - Slew, capacitance and fanout violations
     - 0
   * - Worst setup slack
     - 116.79 ns (comp to comp_fall_meta, slow)
   * - Worst hold slack
     - 0.087 ns (code[4] to itself, fast)
   * - Logic bench failures on the netlist
     - 0
   * - Reset test unknown outputs on the netlist
     - 0

The routed block holds the synthesized cells less six buffers, 49 cells of timing repair
(41 of them delay cells for hold) and eight cells of the clock tree. The worst setup slack
is an input path, 20% of the period from the rising edge to a falling-edge flop. The worst
flop-to-flop setup path runs from comp_fall to the code register in half a period, with
191 ns of slack.

The violations figure adds the last detailed-route violation count of the route log, the
antenna nets of its last antenna check, and the slew, capacitance and fanout violation
counts of the final report. The bench reads the slacks from a report that the flow's final
step writes for each corner (flow/corner_slack.tcl), because the flow's own report gives
only the worst over both corners.

Gate-level logic run
--------------------

The logic bench and the reset test run once in Icarus on the synthesized netlist
(1_2_yosys.v) with the kit's primitives and cell models, defined ``FUNCTIONAL`` and with
``UNIT_DELAY`` at 1 ps. Combinational cells have no delay, and each flop output moves 1 ps
after its clock edge, inside the testbenches' 10 ps tolerance on output edges. The
testbenches are the same files as in the RTL run and needed no change. As a check of the
harness, one nand2_1 of the netlist changed to a nor2_1 gave 15 failures.

Run time
--------

The flow bench took 2.5 minutes of wall time and 259 s of CPU (242 s user, 17 s system) on
four threads, on the 8-core machine with other jobs beside it, and 2.9 minutes at 9934fff.
Detailed routing is the longest step at 46 s, then global routing with its repair at 24 s,
and the two logic runs on the netlist take about a second.
