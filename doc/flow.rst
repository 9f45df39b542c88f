OpenROAD flow of the loop logic
===============================

The loop logic (top ``eurilo_logic``, every file in ``rtl/``) goes through the stock OpenROAD-flow-scripts of the kit for sky130hd. ``flow/config.mk`` reads the SystemVerilog with read_slang, synthesises flat without ABC's adder mapping (``SYNTH_ARGS = -noabc``, a trap of this machine's flow), and times the slow and fast corners together in one run. ``flow/run.py`` runs the stages on 4 threads into ``build/flow/`` and prints the figures below, and it is the command bench ``flow`` of ``signoff/eurilo.toml``. The bench has no corners of its own, so you run it without ``--corner``::

    signoff sim signoff/eurilo.toml flow

``make flow`` runs the same script outside signoff, and ``make flow-plot`` then draws the routed logic into ``doc/plots/eurilo_logic_layout.png`` (``flow/plot_layout.py``, with the klayout module of ``$PYTHON_EXE``). The flow's own ``make lvs`` fails as installed, so it is not run, and the routed logic has no LVS check. A missing report or an unread line stops the bench with an error, and never gives a figure.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - Meaning
   * - route_violations
     - drc_violations plus antenna_violations, judged by the row flow_routing
   * - drc_violations
     - violations in the router's last DRC report, which must agree with its last count
   * - antenna_violations
     - nets that fail the antenna check after the router's antenna repair
   * - setup_slack_ns, hold_slack_ns
     - worst setup and hold slack of the two corners, judged by flow_setup and flow_hold
   * - setup_slack_slow_ns, setup_slack_fast_ns, hold_slack_slow_ns, hold_slack_fast_ns
     - worst slack of each corner, from ``flow/final_report.tcl`` after the final extraction
   * - cells
     - standard cells after routing, without fill and tap cells
   * - area_um2
     - standard cell area after routing (``report_design_area``)
   * - die_area_um2
     - die area of the floorplan
   * - power_mw
     - total power at the fast corner (sky130_fd_sc_hd__ff_n40C_1v95), the higher of the two corners
   * - cpu_seconds, wall_seconds
     - CPU and wall time of the whole run

The power is OpenSTA's vectorless estimate in the flow's final report: the clocks run at their SDC frequencies and every input toggles at OpenSTA's default activity, with no simulation behind it.

Corners and constraints
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Corner
     - Liberty
   * - slow
     - sky130_fd_sc_hd__ss_100C_1v60
   * - fast
     - sky130_fd_sc_hd__ff_n40C_1v95

``flow/eurilo_logic.sdc`` derates every cell and net by 5% both ways (``set_timing_derate``). Its clocks are:

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - Clock
     - Period
     - Source and latency
   * - ref_clk
     - 10 ns
     - the 100 MHz reference
   * - fb
     - 9.6 ns
     - the retimed MMD output, shorter than the reference when a ratio of 28 runs at the bottom of the range (9.655 ns at 28.999). The middle of the DTC delay in lock (0.77 to 1.94 ns over the corners, from the DTC's schematic bench) is its source latency, and half of that spread is uncertainty between fb and ref_clk
   * - done
     - 9.6 ns
     - the TDC's done, 1.5 to 3.0 ns after fb (from the tdc bench)
   * - mon_clk
     - 10.26 ns
     - the prescaler output, the DCO at up to 3.12 GHz divided by 32, asynchronous to the others

Words that cross clock domains go through the handshake and synchroniser cells, so the paths between ref_clk and fb, and between ref_clk and mon_clk, are bounded to 5 ns with their hold checks removed. The DTC code leaves the fb domain retimed on the falling edge of ref_clk. That path is bounded to half a reference period with the fb latency in, because OpenSTA would otherwise pair edges of the two unequal periods 0.2 ns apart (note on the DTC code retime with fb at 9.6 ns).

Timing is repaired after the clock tree is built (``SKIP_CTS_REPAIR_TIMING = 1`` and ``flow/post_cts.tcl``), with the SDC read again so that the port delays follow the tree, and again on the global routes. The setup margin is 0.05 ns and the hold margin 0.2 ns. On the pipelined logic the global routes took the worst setup slack from +0.02 ns after the tree to -0.68 ns, and without the second repair the routed logic read -0.05 ns at the slow corner. Both repairs then took under half a minute. On logic that can't close, the second repair runs for most of an hour, which the bench's time-out stops.

Placement and routing
---------------------

.. list-table::
   :header-rows: 1
   :widths: 40 14 46

   * - Setting
     - Value
     - Reason
   * - CORE_UTILIZATION
     - 40%
     - room for the padding below
   * - PLACE_DENSITY
     - 0.60
     - the platform's default
   * - CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, CELL_PAD_IN_SITES_DETAIL_PLACEMENT
     - 1 site
     - pin access sees one cell at a time, about five times faster, and the router starts from a quarter fewer violations
   * - met1 capacity in global routing (``flow/fastroute.tcl``)
     - 0.5
     - moves horizontal wiring to met3 and leaves met1 to the cells' pins (0.2 on the other layers, as the platform sets)

Synthesis stays flat. ``SYNTH_HIERARCHICAL = 1`` gave more cells and no shorter path. The routing settings were measured run by run on the logic of commit db9e1cc (note on the flow's run time). The first three detailed-route iterations reroute the whole design whatever its violations, so the stage's time follows the number of nets and the wire length, and an antenna left after detailed routing costs one more routing pass of 3 to 4 minutes.

Results
-------

The bench was run once on the pipelined logic and the configuration of commit f8cf4ed, with ``signoff sim signoff/eurilo.toml flow`` into ``build/flowwork/bench``. All three rows were met.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Slow corner
     - Fast corner
   * - Worst setup slack
     - +0.252 ns
     - +0.213 ns
   * - Worst hold slack
     - +0.480 ns
     - +0.197 ns
   * - Power (vectorless)
     -
     - 50.2 mW

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Router violations, antenna violations
     - 0, 0
   * - Cells after routing (without fill and tap cells)
     - 16,625
   * - Standard cell area
     - 185,443 µm²
   * - Die
     - 640.2 × 640.2 µm (409,798 µm²)

The run took 24.6 minutes of wall time and 63.4 minutes of CPU on 4 threads, while other benches held the machine's load average between 9 and 13 on its 8 cores.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Stage
     - Wall time
     - CPU time
   * - Synthesis
     - 1.5 min
     - 1.5 min
   * - Floorplan
     - 0.8 min
     - 0.9 min
   * - Placement
     - 5.1 min
     - 7.6 min
   * - Clock tree and its repair
     - 1.2 min
     - 1.8 min
   * - Global route, pin access and the second repair
     - 2.3 min
     - 6.2 min
   * - Detailed route, with one antenna reroute
     - 12.4 min
     - 44.0 min
   * - Final report and extraction
     - 1.2 min
     - 1.4 min
