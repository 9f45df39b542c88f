# Logic setup timing at the slow corner

The first OpenROAD run of the logic (build/flow/try, 5_global_route.rpt) ends with a worst setup slack of -21.89 ns and a TNS of -4101 ns at sky130_fd_sc_hd__ss_100C_1v60 with the 5% derate. Synthesis runs with SYNTH_ARGS = -noabc, so every adder and multiplier is a tree of fa_1 and ha_1 cells with ripple final stages. One full-adder level costs about 1.1 ns at ss.

## How it was measured

ORFS synthesis alone was run into build/flow-rtl/base, with `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=/work/main/flow/config.mk WORK_HOME=. NUM_CORES=1 synth` run from that folder. OpenSTA then read 1_2_yosys.v with the slow or the fast Liberty and flow/eurilo_logic.sdc, which carries the derate, and reported the worst slack, the TNS and every endpoint within 1.5 ns of failing, with no placement, no wires and no buffering. The unbuffered reset nets (fanout up to 1100) give recovery slacks of -52 ns that placement removes, so the groups below count setup endpoints on D pins only.

## Cause

Every failing group is in the fb domain. Most of the paths are long chains of arithmetic in one cycle. The worst groups on the unchanged RTL are listed below.

| Register group | Slack at ss (ns) | Path |
|---|---|---|
| calibration rebuilt_mean, track_error | -24.6, -22.8 | fine deviation x FINEGAIN, leaky sum, rebuilt error, 128-cycle mean |
| calibration word, memory, average_sum | -17.3 | TDC decode, update decision, word +- step, window and shifted-start averages |
| band_tracker drift, sum | -15.3 | TDC decode, shift, window sum and end correction |
| fine, loop_filter integral | -15.1, -14.6 | TDC decode, alpha and beta products, round and saturate |
| calibration absorbed | -14.0 | product and leaky sum |
| alpha_used, beta_used | -13.8 | scale x LOCKSCALE, then alpha and beta x factor |
| dtc_path code_early, error | -12.2, -9.7 | hold mux of the gain word, gain x residue, dither and error feedback, clamp |
| modulator accumulator | -10.3 | TDC decode, tracker shift, three-input sum |
| monitor squares and sum | -11.2 | TDC decode, square, 23-bit sum |

The TDC code is registered on done, which the SDC places 1.5 to 3.0 ns after fb, so every path that starts at the TDC register has about 6.7 ns to the next fb edge at ss. The 16-bit population count and the sign alone take 6.9 ns there (-2.0 ns on a register with no other logic), so the loop filter cannot update the fine code within that window whatever its own structure. The loop filter and the DTC path must keep their cycle behaviour.

## What was tried

A first round moved the blocks that tolerate latency one fb cycle later. The monitors and the calibration took a registered conversion and registered loop state, the gain word was registered on its way to the DTC path, the rebuilt error was pipelined by two cycles with its flags, and the factor ahead of the alpha and beta products was registered. In that netlist the calibration groups improved to between -8.3 and +0.4 ns, alpha_used and beta_used to -3.1 ns and the DTC path to -9.8 ns. The fine code (-14.5 ns) and the integrator (-12.6 ns) did not change.

The RTL tests passed with the round, but the logic bench did not. With every change it missed backstop_ss (54 saturated codes before lock against at least 100). Without the registered gain word it missed drift_29p5 (word off by -1.19%) and gain_far_ss (still in CALIBRATE at the end). A delay of one cycle in the calibration thus moves these cases across their limits, so the round was taken back.

## Fix in place

Only the DTC path was changed. The product, the dither, the rounding error and the rounding offset are summed in one adder tree, and the result is bit for bit the same as before. Its effect alone is small (code_early from -12.31 to -12.21 ns at ss). The logic bench still ends with failures = 0.

| Figure | Unchanged RTL | DTC path summed in one tree |
|---|---|---|
| Worst setup slack at ss, fb group (ns) | -24.96 | -24.61 |
| Worst setup slack at ff (ns) | -22.14 (reset recovery) | -22.14 (reset recovery) |
| Register groups failing setup at ss | 52 | 52 |
| Cells, area after synthesis | not kept | 15,882 cells, 158,369 um² |

## Open

The loop filter's fine code and integrator, the band tracker's shift into the modulator, and the DTC path still fail at ss before placement, and no change to their structure alone makes up the 7 to 15 ns. They need a decision at the architecture level. The options are to map the arithmetic with parallel-prefix adders and Booth multipliers once synthesis can run ABC, to give the done-to-fb paths more of the cycle, or to decode the TDC word faster. The calibration and the monitors can be pipelined as in the first round once the logic bench cases backstop_ss, drift_29p5 and gain_far_ss have more margin.

The recovery check from the fb reset to the done-domain TDC registers (-1.95 ns after routing) comes from the depth of the fb clock tree against the done tree. The input check of q at the TDC register (-0.08 ns) is set by the SDC, which lets q settle 0.1 ns before done. Neither of these is an RTL path.
