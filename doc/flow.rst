======================================
MUDEX sequencer: stock OpenROAD flow
======================================

1. Function
===========

``flow/flow.sh`` takes the sequencer (rtl/seq.sv, top ``seq``) through the
kit's stock OpenROAD flow (ORFS under $FLOW_HOME, platform sky130hd), from
synthesis to the final routed layout (``make finish``). It then times the
routed layout at the slow and fast corners with a 5% derate, checks its
antennas, and prints three figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - setup_slack_ns
     - Worst late slack of both corners: setup, recovery, the clock gate's
       check and the bounds on the asynchronous inputs
   * - hold_slack_ns
     - Worst early slack of both corners: hold and the clock gate's check
   * - violations
     - Detailed router's DRC violations plus antenna violations

The bench ``flow`` of signoff/mudex.toml runs the script, which judges the
rows setup_slack, hold_slack and route_violations. ``make flow`` runs it
alone. The script exits non-zero if a step of the flow fails, or if a report
is missing, incomplete or garbled (scripts/flow_report.py; its tests are in
tests/test_flow_report.py).

The script needs no copy of ORFS. All output goes to build/flow (WORK_HOME),
and every run starts from an empty build/flow. One run takes about
1.5 minutes of CPU time on one thread.

.. list-table::
   :header-rows: 1

   * - File
     - Role
   * - flow/flow.sh
     - Runs the flow and the report, and prints the figures
   * - flow/config.mk
     - ORFS design configuration (DESIGN_CONFIG)
   * - flow/seq.sdc
     - Constraints: clock, derate, ports, asynchronous inputs
   * - flow/post_cts.tcl
     - Timing repair after the clock tree is built (POST_CTS_TCL)
   * - flow/report.tcl
     - Timing and antenna check of the final layout (``make run``)
   * - scripts/flow_report.py
     - Reads the reports and prints the figures

2. Corners
==========

ORFS repairs timing at two corners (CORNERS = slow fast). Both are kit
Liberty files from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib. Each
one lies outside the channel's own slow and fast corners, which are
ss at 1.71 V and ff at 1.89 V, both from -20 to 70 C:

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
     - Parasitics
   * - slow
     - sky130_fd_sc_hd__ss_100C_1v60
     - OpenRCX, flow's rules
   * - fast
     - sky130_fd_sc_hd__ff_n40C_1v95
     - OpenRCX, flow's rules

Synthesis maps at the typical corner (the platform's LIB_FILES). The flow
repairs hold with a margin of 0.1 ns (HOLD_SLACK_MARGIN) and setup with a
margin of 0.1 ns. Both corners use the single set of extraction rules in
the platform. flow/report.tcl reads the flow's 6_final.spef at both corners.

3. Constraints and derate
=========================

flow/seq.sdc sets the following constraints:

- clk has a period of 100 ns (10 MHz). Clock uncertainty is 0.2 ns for setup
  and 0.05 ns for hold.
- Cell and net delays are derated by 5%: 0.95 early and 1.05 late.
  scripts/flow_report.py refuses a report whose constraints, as OpenSTA
  wrote them back, derate less than that.
- Each input is driven by sky130_fd_sc_hd__buf_4, and each output drives
  10 fF.
- Ports are timed from the mean clock arrival at the registers
  (/opt/signoff/sdc.tcl, ``at_mean_arrival``). en, rst_n and tuned are
  2 ns late at most. The outputs have 10 ns of the period, with no minimum.
- en, rst_n and tuned are asynchronous. en reaches the latch of the clock
  gate sky130_fd_sc_hd__dlclkp_1, which is the first stage of its
  synchroniser, and reaches the resets. tuned reaches its synchroniser.
  Each of these inputs is bounded at 10 ns (``set_max_delay
  -ignore_clock_latency``), with no hold or removal check.

Since commit 256580d, the clock gate's GATE pin is driven by en & ~ready.
The path from ready is timed as the clock gate's setup and hold check
against clk. The path from en falls under the 10 ns bound. After routing,
check_setup reports nothing: no endpoint is unconstrained, no loop is
cut, and no clock is missing.

The port budgets depend on the built clock tree. The flow therefore skips
its own repair at clock tree synthesis (SKIP_CTS_REPAIR_TIMING = 1).
Instead, flow/post_cts.tcl sets ``::clock_tree_built``, reads the SDC
again, repairs timing, and legalises the placement.
SKIP_REPORT_METRICS = 1 because en gates the clock ahead of the
reference register, where report_checks -from never ends. flow/report.tcl
times the final layout instead.

4. Floorplan
============

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Die
     - 60.15 x 60.15 um (CORE_UTILIZATION 35%, aspect ratio 1, margin 2 um)
   * - Core
     - 3,028 um2, 36% effective utilisation; 44% after the flow's buffers
   * - Placement density
     - 0.60
   * - Power grid
     - Platform default: met1 rails, met4 and met5 straps
   * - Pins
     - Placed by the flow on met2 and met3
   * - Cells
     - 22 registers, 1 clock gate, 3 clock buffers, 10 port buffers;
       440 instances with taps and fill

5. Results
==========

These figures come from ``signoff sim signoff/mudex.toml flow --out
/tmp/flow_run`` at commit 777090c. ``make flow`` prints the same figures,
and the per-corner lines come from the script's standard error.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
     - Row
     - Limit
     - Status
   * - Setup slack (ns)
     - 5.990
     - 7.230
     - setup_slack = 5.99
     - at least 0
     - met
   * - Hold slack (ns)
     - 0.648
     - 0.166
     - hold_slack = 0.166
     - at least 0
     - met
   * - Routing DRC violations
     - 0
     -
     - route_violations = 0
     - at most 0
     - met
   * - Antenna violations
     - 0
     -
     -
     -
     -

The following paths set the figures:

- Setup, slow corner: rst_n to the asynchronous set of the hold register,
  4.22 ns against the 10 ns bound. Paths from register to register and to
  the outputs have more than 88 ns of slack.
- Hold, fast corner: sync[0] to sync[1], which is a direct connection
  behind the clock gate.
- Clock: the latency from clk to the registers is 0.84 ns at the slow
  corner and 0.31 ns at the fast corner, through the clock gate and two
  levels of clkbuf_8.
- Routing: the detailed router ended with no violations after four
  iterations, and check_antennas found no net or pin violation.

6. Limits
=========

The script does not judge the following:

- The GDS is not checked by KLayout DRC or LVS. The flow's ``make lvs``
  fails as installed, and the figures do not depend on it. conb_1 beside
  some cells can break npc.2 in the GDS, but the flow adds no padding
  around it.
- Slew, capacitance and fanout: flow/report.tcl lists the violators
  (none at this commit), but no row judges them.
- The sign-off timer, which times one corner per session on its own
  extraction: the flow's last slack was within 25 ps of sign-off's on a
  small block ('signoff help closing').
