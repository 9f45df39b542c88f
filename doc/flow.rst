OpenROAD flow of the loop logic
===============================

The loop logic (top ``eurilo_logic``, every file in ``rtl/``) goes through the stock OpenROAD-flow-scripts of the kit for sky130hd. ``flow/config.mk`` reads the SystemVerilog with read_slang and synthesises without ABC (``SYNTH_ARGS = -noabc``, a trap of this machine's flow), places at 40% utilisation and times the slow and fast corners together in one run. ``flow/run.py`` runs the stages into ``build/flow/`` and prints the route and antenna violations, the worst setup and hold slack of the two corners, the area and the power. You start it with ``make flow``. The flow's own ``make lvs`` fails as installed, so it is not run.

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
     - 10 ns
     - the retimed MMD output, with the DTC delay (0.77 to 2.76 ns over the corners and codes, from the DTC's schematic bench) as its source latency; the spread of that delay is given as uncertainty between fb and ref_clk
   * - done
     - 10 ns
     - the TDC's done, 1.5 to 3.0 ns after fb (from the tdc bench)
   * - mon_clk
     - 10.26 ns
     - the prescaler output, the DCO at up to 3.12 GHz divided by 32, asynchronous to the others

Words that cross clock domains go through the handshake and synchroniser cells, so the paths between ref_clk and fb, and between ref_clk and mon_clk, are bounded to 5 ns with their hold checks removed. The DTC code leaves the fb domain retimed on the falling edge of ref_clk and stays timed.

Timing is repaired after the clock tree is built (``SKIP_CTS_REPAIR_TIMING = 1`` and ``flow/post_cts.tcl``), with the SDC read again so that the port delays follow the tree.

Results
-------

No run has finished yet. The first run, on the logic as it stood before the frequency monitor was complete, synthesised 15,984 cells (158,232 µm² of cell area) and reached global routing with a worst setup slack of −21.89 ns at the slow corner and a total of −4102 ns. The run took about 2.5 hours of CPU on two threads and was stopped by its own 90-minute time-out while the router rerouted the nets that the antenna repair had given diodes, after detailed routing had reached zero violations. Global routing alone took 44 minutes of CPU, because the resizer keeps repairing paths that cannot be met (note on the flow's run time). The worst hold paths in the global-route report have 0.16 ns of slack or more. The failing paths and the changes they need are described in the note on the logic's setup timing at the slow corner. The rows flow_routing, flow_setup and flow_hold are listed in ``signoff/pending``, and the flow is not yet a bench of ``signoff/eurilo.toml``.
