# fb source latency

## A range on one clock

The first draft of the flow's SDC gave fb its DTC delay as a source latency range, `set_clock_latency -source -min 0.766 -max 2.757`. OpenSTA then times every path inside the fb domain with the late latency at the launching register and the early latency at the capturing one, because the source latency is not part of the clock network that reconvergence pessimism removal credits. On the synthesized netlist at the fast library the synchronizer path acquire_sync.meta to acquire_sync.q read a hold slack of -1.79 ns, and every other fb register pair lost the same 1.99 ns of setup and hold. The flow would have filled the fb domain with hold buffers.

The SDC now gives fb and done one source latency, the middle of the DTC range, and puts half of the range on the paths between fb and ref_clk as inter-clock uncertainty (`set_clock_uncertainty -from fb -to ref_clk`). The only timed path that this concerns is the DTC code retimed on the falling ref_clk edge, which then sees exactly the early and the late fb edge. Inside the fb domain the latency cancels.

done is handled the same way. It is created as a clock with fb's latency and a waveform shifted by the middle of the TDC's done delay (2.25 ns), and the spread of that delay (0.75 ns) is uncertainty from done to fb.

## The range itself

The first range ran up to the DTC delay at code 127 at ss (1.597 + 1.160 ns). On the clock-tree database of the first run the retime path from fb_logic.dtc_path.code_early to the falling-edge code register then read -0.01 ns at the slow corner, because the fb tree is about 2.9 ns deep there against 1.7 ns for ref_clk. In lock the codes span one DCO period, 38 codes or 0.347 ns at ss, so the latest fb edge comes 1.944 ns after the reference. The range is now 0.766 to 1.944 ns, which gives that path about 0.6 ns more. Code 127 still sets the hold side of the code outputs, which must not move until the edge has left the DTC.
