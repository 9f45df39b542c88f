# Settling run with two cycles of latency

The first CI run of the pipelined logic (commit 879cf76, before its pending list was corrected) ran the settle bench for 36 reference cycles, as before. With the loop latency at two cycles and alpha and beta scaled by 0.767 for a 2.0 MHz z-domain bandwidth, the phase error at ss fell from 51 ps to within two TDC steps (20.6 ps) only at the 17th conversion, and the run ended with 19 cycles held in lock against the row's 20. The same run held 24 cycles at tt. With one cycle of latency and the unscaled words the ss run had held 24.

## Cause

The loop now has the designed 2.0 MHz bandwidth with one more cycle of delay, where the first design ran its transistor loop at about 2.35 MHz with one cycle. Its step response takes about four reference cycles longer to come within two steps, so a 36-cycle run leaves fewer cycles held at its end. The loop itself is not slower than designed, and the sign check found no wrong correction.

## Fix

The settling run is 40 reference cycles long (SETTLE_RUN_CYCLES in model/loop_bench.py), which adds about 70 s of CPU a corner. The row's limit of 20 cycles held is unchanged.

`signoff sim signoff/eurilo.toml settle --corner ss` with the 40-cycle run then held 23 cycles, with no correction of the wrong sign and 1016 s of CPU. The 40-cycle run was not repeated at tt and ff before this release.
