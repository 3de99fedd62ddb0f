Controller flow
===============

whiga_ctrl (rtl/whiga_ctrl.sv) is placed and routed at 40 MHz by the stock OpenROAD-flow-scripts in $FLOW_HOME on the platform sky130hd. flow/run.sh runs the flow's ``finish`` target with flow/config.mk and flow/whiga_ctrl.sdc into a run folder, build/flow by default and $SIGNOFF_DIR under signoff, with two threads. bench/flow.sh runs it, prints the figures with ``python3 -m whiga.flow FOLDER`` and then the CPU time of the run as cpu_s. ``make flow`` runs the flow into build/flow and prints the same figures.

Synthesis uses the read_slang front end built into Yosys (SYNTH_HDL_FRONTEND = slang), because Yosys's own Verilog reader takes no return statement in a function. The netlist is mapped to the platform's typical Liberty, and every stage from the floorplan on times the slow and the fast view together. The flow repairs setup in the floorplan, slew and load after placement, and setup and hold after the clock tree and after global routing. The final stage extracts the routed layout with OpenRCX before its timing report.

Settings
--------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES
     - slow: sky130_fd_sc_hd__ss_n40C_1v60, fast: sky130_fd_sc_hd__ff_n40C_1v95
     - Without CORNERS the flow repairs one corner only. At 1.60 V the cold view is the slower one (dfrtp_1 clock to Q 0.594 ns against 0.572 ns at 100 C, nand2_1 about a quarter slower). The kit has no view at 1.98 V, and ff_n40C_1v95 is its fastest.
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - Hold is repaired with a margin, so that the extracted layout keeps a positive hold slack.
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1, flow/post_cts.tcl
     - The port delays count from the mean clock arrival at the registers, which exists only once the tree is built. flow/post_cts.tcl sets ::clock_tree_built to 1, sources the SDC again, and then runs repair_timing_helper and detailed_placement. The flow has unset SDC_FILE by then, so the path is passed as WHIGA_SDC.
   * - POST_FINAL_REPORT_TCL
     - flow/final_corners.tcl
     - The stock metrics give one worst slack over both corners. The hook adds the worst setup and hold slack of each corner to the final metrics (finish__timing__setup__ws__corner:slow and the like).
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 35%, 0.6
     - A small die (116.4 um square), on which the router still closes in four iterations.
   * - NUM_CORES
     - 2
     - The flow runs beside the transistor benches in CI.

Constraints
-----------

The SDC sources signoff's sdc.tcl (/opt/signoff/sdc.tcl) and sets the port delays with at_mean_arrival. Before the tree they count from the clock, and after it from the register nearest the mean clock arrival at each corner. The clock is propagated once the tree is built. A derate of 0.95 early and 1.05 late applies to every cell and net delay. It is set without a corner, so it holds at both. Every input is driven by sky130_fd_sc_hd__buf_2, and every output has a load of 20 fF.

.. list-table::
   :header-rows: 1

   * - Ports
     - Constraint
     - Reason
   * - clk
     - 25 ns period, 0.1 ns uncertainty
     - 40 MHz, both edges used
   * - cmp[3:0]
     - input delay from the falling edge, at most 12.5 ns and at least 0
     - A strobe rises on a falling edge, and its digit is registered on the falling edge 75 ns later. The timer allows one period, with half a period left to the strobe driver and the comparators.
   * - pd, start
     - at most 12.5 ns to any register, clock latency ignored, no hold or removal check
     - Both are asynchronous. pd clears every register and is synchronised by pd_meta, and start by start_meta and start_sync. Every other register keeps its reset value until pd_meta has fallen, so the release of pd needs only to reach every register within half a period.
   * - every output
     - output delay at most 7.5 ns and at least 0, against both edges
     - The phases change on both edges. Each output must settle within 5 ns of the edge that makes it, which keeps the 12.5 ns gaps between phases.

Results
-------

``signoff sim signoff/whiga.toml flow`` at commit 36dfebc on 2026-12-21. The figures are read from the flow's own reports: the detailed-route DRC report (5_route_drc.rpt) and the route metrics (5_2_route.json) for the violations, the final metrics (6_report.json) for the slack. whiga.flow fails when a report is missing or cannot be read, when the DRC report and the route metric disagree, or when the two corners do not give the stock worst slack.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Worst path
   * - drc_violations
     - 0
     - at most 0
     - 164, 81, 80 and 0 violations in the four router iterations
   * - setup_slack_slow_ns
     - 1.542 ns
     - at least 0
     - slot[0] through the code adder to code[8], rising to falling edge
   * - hold_slack_slow_ns
     - 0.6068 ns
     - at least 0
     -
   * - setup_slack_fast_ns
     - 4.203 ns
     - at least 0
     -
   * - hold_slack_fast_ns
     - 0.1103 ns
     - at least 0
     - start_meta to start_sync

Global and detailed routing found no antenna violation. The flow's KLayout DRC and LVS targets were not run. The setup skew of the tree is 0.24 ns, with 9 clock buffers and 7 clock inverters.

.. list-table::
   :header-rows: 1

   * - Cells
     - Count
     - Area (um^2)
   * - flip-flops
     - 92
     - 2308
   * - combinational cells
     - 317
     - 2098
   * - inverters
     - 22
     - 85
   * - timing repair and port buffers
     - 53
     - 515
   * - clock buffers and inverters
     - 16
     - 315
   * - tap cells
     - 172
     - 215
   * - all but fill
     - 672
     - 5538

The cells fill 44% of the core of 12671 um^2, and the die is 13552 um^2. The run took 302 s and 491 CPU-seconds, most of it in the router's pin access, which runs once in global and once in detailed routing. doc/notes/flow_cpu_time.rst has the attempts.

.. image:: plots/whiga_ctrl_layout.png
   :alt: Routed layout of whiga_ctrl

The plot is generated by ``python3 tools/plot_layout.py FOLDER/results/sky130hd/whiga_ctrl/base/6_final.gds doc/plots/whiga_ctrl_layout.png "whiga_ctrl, routed by the stock OpenROAD flow"`` from the run above.
