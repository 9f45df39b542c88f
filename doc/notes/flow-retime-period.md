# DTC code retime with fb at 9.6 ns

Once fb was constrained at 9.6 ns and ref_clk stayed at 10 ns, synthesis timed by OpenSTA at the slow corner read -2.75 ns on every bit of the DTC code retime (fb_logic.dtc_path.code_early to fb_logic.dtc_path.code, the falling ref_clk edge). The RTL's other paths did not cause it. With unequal periods OpenSTA expands both clocks over their common period and pairs the fb edge at 124.8 ns with the falling reference edge at 125.0 ns, which leaves 0.2 ns less the fb source latency. The same path read the same -2.75 ns on the logic of commit db9e1cc, where it was hidden behind the -25 ns of the fb domain.

In lock the fb edge follows the rising reference edge by the DTC delay, which the SDC gives fb as its source latency, and the falling edge comes half a reference period after the rising one. The SDC now bounds fb to the falling ref_clk edge with `set_max_delay 5.0` and keeps the latency in. On the synthesized netlist of commit db9e1cc the path then reads +2.05 ns at the slow corner (0.72 ns of clock to Q against 5 ns less 1.36 ns of latency, 0.59 ns of uncertainty and 0.29 ns of setup), the same slack that the SDC of commit db9e1cc, with both clocks at 10 ns, gives on that netlist. Its hold check, which OpenSTA still makes from the expanded edges, reads +1.60 ns (+6.40 ns with both clocks at 10 ns).
