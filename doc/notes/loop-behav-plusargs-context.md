# Two d_cosim instances reading the same plusargs

The first run of the two-loop deck reported `tdc_rms = 22.6` with the DTC cancellation on, the same as with it off. Both loop logic instances printed `cancel=0` at start-up, although only the second one had `+cancel=0` in its `sim_args`.

Both instances come from one shared library. Verilator's `$value$plusargs` reads the command line of the thread's current context, and constructing a model makes its context current. Both models were built before either one ran its initial block, so both read the arguments of the second. The shim now makes the instance's own context current before every evaluation. After the change the instances printed `cancel=1` and `cancel=0`, and the loop with cancellation locked with `tdc_rms = 1.0`.
