# DCO model cost and bridge timing

The first Verilog-A DCO ran with a fixed 2 ps maximum step, about 170 points a DCO cycle, and cost 2.8 to 3.2 s for 100 ns on its own. At that step the `adc_bridge`, which switches at the first time point past its threshold, still adds up to 2 ps of error to every DCO edge, a quarter of the TDC step.

The model now calls `$bound_step` with a step predicted from its own phase, at most 1/50 of a cycle and halving towards each output crossing down to 0.25 ps. The DCO alone then takes 1.1 s for 100 ns, with 29358 points and 78676 iterations against 50008 and 149249 at the fixed step. A run of 180 edges of the DCO model measured the delay from the analog crossing to the bridged edge at 2.55 to 2.56 ps (2 ps bridge delay plus the probe edge), so the edge error is now well under 0.25 ps. OpenVAF handled `$bound_step` correctly here, unlike `cross` and `timer`.
