agc_ctrl layout flow
====================

The gain-code controller agc_ctrl is placed and routed by the stock OpenROAD-flow-scripts (``$FLOW_HOME``) on the sky130hd platform. ``make flow`` runs ``flow/run.sh``, which takes ``rtl/agc_ctrl.sv`` from synthesis to the finished layout with ``flow/config.mk`` and ``flow/constraint.sdc``. The flow writes only under ``build/flow``, and every run starts from an empty folder there because the flow's own make does not track the configuration or the SDC.

The flow repairs timing at a slow and a fast corner together, with a hold margin of 0.1 ns. The clock tree is built with the flow's own timing repair switched off, and ``flow/post_cts.tcl`` then reads the SDC again with the tree marked as built, repairs timing and legalises the placement. The runner then times the final layout in two OpenROAD sessions with one corner loaded in each (``flow/sta.tcl``), using the SPEF that the flow extracts from the routed layout with the platform's single OpenRCX rule set. The figures for sign-off are the worst of the two sessions.

======= ===============================
Corner  Liberty
======= ===============================
slow    sky130_fd_sc_hd__ss_100C_1v60
fast    sky130_fd_sc_hd__ff_n40C_1v95
======= ===============================

Constraints
-----------

Every register updates on the falling edge of clk, so a path from an input or to k has half a period to the next rising edge. The other inputs are register settings and are constrained as trip is.

========================================================== =========================================================================
Port                                                       Constraint
========================================================== =========================================================================
clk                                                        10,000 ns period, 50 % duty, 0.15 ns transition
trip, rst_n, agc_en, k_set, attack, release_frames         0 to 1,000 ns after the rising edge of clk, driven by sky130_fd_sc_hd__buf_2
k                                                          valid 20 ns before the rising edge of clk (hold 0 ns), 20 fF load
========================================================== =========================================================================

The clock uncertainty is 0.2 ns for setup and 0.05 ns for hold. Cell and net delays are derated by 5 % early and late.

Figures
-------

The runner prints these figures as ``name = number`` and exits non-zero when a step fails or a figure cannot be read.

==================== ==========================================================================================
Figure               Meaning
==================== ==========================================================================================
route_violations     detailed router's DRC violations plus antenna violations of the final layout
setup_slack_ns       worst setup or recovery slack of both corners (also setup_slack_slow_ns, setup_slack_fast_ns)
hold_slack_ns        worst hold or removal slack of both corners (also hold_slack_slow_ns, hold_slack_fast_ns)
area_um2             area of the logic and clock cells, without tap and fill cells
die_area_um2         area of the die
cells                number of logic and clock cells
==================== ==========================================================================================

The router's DRC count is read from its final report and must agree with the count in its log.

Results
-------

==================== ===================== ==================================================
Figure               Value                 Run
==================== ===================== ==================================================
route_violations     0                     ``signoff sim signoff/duragc.toml flow --corner tt``
setup_slack_ns       3996.142 (slow)       same
hold_slack_ns        0.204 (fast)          same
area_um2             2029.4                same
die_area_um2         5488.6                same
cells                208                   same
CPU time             243 s (user and sys)  same
Wall time            4 min 5 s             same
CPU time             206 s (user and sys)  ``make flow`` on 8 idle cores
Wall time            1 min 51 s            ``make flow`` on 8 idle cores
==================== ===================== ==================================================

The CPU and wall times cover the flow's make alone, as measured by ``/usr/bin/time -v``. Most of the CPU time goes to pin access in global and detailed routing.
