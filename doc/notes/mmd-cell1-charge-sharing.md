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
| ss, −40 °C | 0 | 0, run aborted at 160 ns | 77.3 | 66.3 | | |

The retime slack before read above half a clk period at ff because x5 crossed vdd/2 by charge sharing while clk was high. At ss and −40 °C the run counted all 18 periods right but ngspice stopped with a time step too small at the last time point, so signoff reads no value there. That case is open. Moving q2b to the supply end of the retime stack and count_endb below it, with cell 0's NMOS stack reversed, read 9 errors at ss and −40 °C, so it was not kept.
