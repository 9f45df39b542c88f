# Monitor: a partial count carried into a later run

The monitor's counter runs on `mon_clk`, so its state only moves while the DCO, buffer and prescaler run. If one of them stops while the gate is open, the counter keeps its partial count and its copy of the gate stays high. Clearing the counter from its own clock domain, for example when its copy of the gate rises, cannot help then. When the clock returns during a later run, the counter goes on from the old partial count and hands over the sum at the later gate's end, in time and with no error. A monitor that has just lost its clock can then read a healthy-looking count.

The case is in `tests/rtl/tb_monitor.sv` (check `no_partial_carried`). The prescaler stops half way through one gate and returns three quarters through the next, so the second run must count only its last quarter, about 944 edges at 2.95 GHz. With the counter domain left out of reset between runs (`tests/rtl/bugs/monitor_counter_not_reset.patch` applied to a copy), the testbench read 22735 there, and every run after the first added the counts before it (7462 for the second run at 2.95 GHz, 11328 for the third).

The fix is in `rtl/eurilo_monitor.sv`. Every start drives, for one reference cycle, the asynchronous reset of the counter domain and of the TDC sums in the fb domain, through reset synchronizers of their own. The reset asserts without a clock, so a stopped domain is cleared as well, and it releases on the second edge of its own clock. The two handshakes are reset on the source side only. Their destination may then take one spurious word during the 16 lead cycles, which the monitor ignores, because it takes the count only in its 8-cycle wait and the sums only while the gate is open or in the wait. With the fix every check of `tb_monitor` passes.
