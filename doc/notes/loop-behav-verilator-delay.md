# Verilator evaluating a computed delay one edge late

The first behavioural DTC computed its delay into a real variable and then assigned the output with `out <= #(delay) 1'b1` in the same process. Built with `--no-sched-zero-delay`, the blocks model stopped at the first reference edge with `%Error-ZERODLY ... #0 delay executed at runtime`. A Verilator testbench that stepped the code by 10 each edge showed delays of 0, 200, 250 and 300 ps for codes 10, 20, 30 and 40. Each edge used the delay of the edge before.

Verilator evaluates the intra-assignment delay before the blocking statements of its process run. The DTC now computes the delay in a function called inside the delay expression, and the same testbench gives 200, 250, 300 and 350 ps. Delays that come straight from ports or constants, as in the TDC, PFD and MMD models, were checked the same way and were right.
