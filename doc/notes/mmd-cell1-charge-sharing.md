# MMD cell 1 lost or added its swallow on fast silicon at 1.89 V

At ff and 1.89 V, from 27 °C up, the first stage of the c1q1 flip-flop shared charge onto its floating output. With ck1 high and c1q1 low, c1q2 fell, xe3 connected the precharged stack node e2 to x3, x3 rose to about 0.8 V, and y3 discharged within the same ck1 phase. The mmd bench (unchanged circuit, `signoff sim signoff/eurilo.toml mmd --corner ff --at temp=27`) read 9 ratio errors of 18 at 3.063 GHz. A clean 3.016 GHz clock at ff, 125 °C, 1.89 V with the bits held showed the same stack order at fault in cell 0 (x1 to 0.77 V) and in the retime stage (x5 to 0.96 V), and the NMOS stack of cell 1 shared onto x3 (0.72 V) with p1 low.

In every TSPC first stage the clocked PMOS now sits next to the output, and in cell 1 p1 is at the top of the NMOS stack. With the clean clock every ratio 16 to 31 then counts right at ff, 125 °C, 1.89 V, and x3 stays below 0.02 V while ck1 is high.

Runs of the mmd bench on the schematic (`signoff sim signoff/eurilo.toml mmd --corner C [--at ...]`), before and after:

| Case | Errors before | Errors after | Slack before (ps) | Slack after (ps) | f_in after (GHz) | Power after (mW) |
|---|---|---|---|---|---|---|
| tt | 0 | 0 | 99.0 | 111.5 | 3.117 | 0.749 |
| ss | 0 | 0 | 86.0 | 82.6 | 3.098 | 0.688 |
| ff | 0 | 0 | 172.7 | 125.4 | 3.111 | 0.806 |
| ff, 125 °C, 1.89 V | 12 (recorded earlier) | 0 | | 129.8 | 3.016 | 0.864 |
| ff, 27 °C, 1.89 V | 9 | 0 | 180.8 | 127.3 | 3.063 | 0.824 |
| ff, 125 °C, 1.71 V | 0 | 0 | 126.8 (commit 284da72) | 121.4 | 3.040 | 0.698 |
| ss, −40 °C | 0 | 0 | 77.3 | 66.3 | 3.253 | 0.663 |

The retime slack before read above half a clk period at ff because x5 crossed vdd/2 by charge sharing while clk was high. At ss and −40 °C the run first counted all 18 periods right but ngspice stopped with a time step too small at the last time point, so signoff read no value there. The cause was in the bench, and the row above comes from the mended bench. Moving q2b to the supply end of the retime stack and count_endb below it, with cell 0's NMOS stack reversed, read 9 errors at ss and −40 °C, so it was not kept.

## Last time point at ss, −40 °C

The stop at ss and −40 °C came from the bench's stop time, not from the circuit. Almost every step of the mmd bench is the 6 ps maximum, and each change of the ratio bits sets a breakpoint 602 ps after the time point at which fb crossed, from which the steps restart at 0.6, 1.2, 2.4 and 4.8 ps. While the truncation error shortens no step, every time point after sync lies on a 0.2 ps grid, and each change of the bits moves the 6 ps grid by 5 ps. At ss and −40 °C the bits changed 19 times (the last three after the checked periods), which put 160 ns on the grid. After the last change at 159.973 ns the steps reached 159.999999999986 ns, because the summed time had drifted 1.35e-20 s (about 510 units in the last place) below its decimal value, and ngspice ends a run only within 100 of the stop time. The 1.35e-20 s step that was left can't converge (vsync#branch is the current into the sync driver's input), so it was cut below the 6e-23 s minimum. At 160 ns only clk_div, x5 and the ramping set_p0 were moving, and nothing in the MMD was at fault.

The bench now stops at 160.0005 ns, 0.1 ps from the nearest grid point, so the last step can't be a rounding error long. After a shortened step the time points leave the grid (at ff, 125 °C, 1.89 V two steps of 5.72 and 5.87 ps did, and the last step was 4.91 ps), and a stop a rounding error ahead is then as unlikely as in any other run. The run is unchanged up to 160 ns and every figure comes from the 19 fb edges inside it, so the corners that ran to the end before read the same figures, and ss at −40 °C reads those that the aborted run printed. Every case of `signoff sim signoff/eurilo.toml mmd --corner C [--at temp=T]` now runs to the end:

| Case | ratio_errors | f_in_ghz | power_mw | retime_slack_ps | Analysis CPU (s) |
|---|---|---|---|---|---|
| tt, 27 °C, 1.8 V | 0 | 3.117 | 0.749 | 111.5 | 330.8 |
| tt, 125 °C, 1.8 V | 0 | 3.058 | 0.773 | 112.1 | 381.9 |
| ss, 125 °C, 1.71 V | 0 | 3.098 | 0.688 | 82.6 | 382.0 |
| ss, 27 °C, 1.71 V | 0 | 3.174 | 0.671 | 74.0 | 413.8 |
| ss, −40 °C, 1.71 V | 0 | 3.253 | 0.663 | 66.3 | 395.7 |
| ff, −40 °C, 1.89 V | 0 | 3.111 | 0.806 | 125.4 | 442.0 |
| ff, 27 °C, 1.89 V | 0 | 3.063 | 0.824 | 127.3 | 342.7 |
| ff, 125 °C, 1.89 V | 0 | 3.016 | 0.864 | 129.8 | 457.5 |

These runs drove the MMD from the previous all-NMOS DCO tank. With this release's tank, a sixth of whose fixed capacitance is MIM, `signoff sim signoff/eurilo.toml mmd --corner ss --at temp=-40` runs to the end and reads 0 ratio errors at 3.2115 GHz, 0.656 mW and a retime slack of 68.9 ps.
