# Logic setup timing at the slow corner

The first OpenROAD run of the logic (build/flow/try, 5_global_route.rpt) ended with a worst setup slack of -21.89 ns and a TNS of -4101 ns at sky130_fd_sc_hd__ss_100C_1v60 with the 5% derate. In synthesis alone the unchanged RTL read -25.6 ns in the fb group with fb at 9.6 ns.

## How it was measured

ORFS synthesis of rtl/ alone was run from a folder under build/rtl/ with `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<copy of flow/config.mk> WORK_HOME=. NUM_CORES=1 synth`, which takes a snapshot of rtl/ and flow/ first. OpenSTA then read 1_2_yosys.v with the slow Liberty for setup and the fast one for hold, with flow/eurilo_logic.sdc (fb at 9.6 ns, the 5% derate) and with recovery checks off, and no placement or wires. The script was flow/synth_sta.tcl with one addition, a listing of every endpoint within 1 ns of failing, from which the register groups below are taken. For the runs without `-noabc`, SYNTH_ARGS was set empty on the make command line and nothing else changed.

## Cause

The flag `-noabc` is not the cause. It keeps ABC out of Yosys' generic synthesis, and ORFS still maps the netlist with ABC afterwards. The unchanged RTL reads worse without it.

| Unchanged RTL | with -noabc | without -noabc |
|---|---|---|
| Worst fb setup slack at ss (ns) | -25.64 | -39.72 |
| Worst hold slack at ff (ns) | +0.116 | +0.115 |
| Cells | 15,365 | 14,975 |

The cause is the structure of the fb domain. The TDC code is registered on done, which comes 1.5 to 3.0 ns after fb, so every path from the TDC register has about 6.6 ns to the next fb edge at ss. The first design decoded the code there and then ran most of the fb domain's arithmetic in the same cycle: the filter's α and β products and rounding, the band tracker's shift into the modulator, the calibration's rebuilt error and its running means, the monitor's squares. Other paths chained several products in one cycle, such as scale × LOCKSCALE × α for ALPHAUSED and gain × residue with the dither, the error feedback and the clamp for the DTC code. The longest path, about 36 ns, ran from the TDC register through the calibration's rebuilt mean.

## What was done

Between done and fb only the decode and the sign remain. The decoded word, its flags and one-hot digits are registered on fb, and every consumer reads those registers, so the loop latency is two cycles. Then:

- The loop filter picks registered multiples of α and β by the digits and forms the fine code and the integrator each in one carry-save tree. The integrator's clamp acts one cycle later.
- ALPHAUSED and BETAUSED come from one serial shift-and-add engine. The words with and without LOCKSCALE are both kept.
- The modulator runs one cycle ahead and delays ``p`` by a register, so the DTC path forms gain × next residue one cycle early in carry-save rows, and rounds with the dither and error feedback in the next cycle.
- The calibration registers its fast decision, samples the rebuilt error (Q4.4) and the residue (1/256 period) in 9 bits, and forms their product over two cycles. Its 128-cycle means are summed and dumped by block.
- The band tracker registers its predicted phase and forms the drift in two stages.
- The monitor reads squares of the count from a 17-entry table.
- Every sum is an explicit carry-save tree ahead of one carry-propagate adder, and range bounds test the top bits of registers.

## Result

Synthesis of the final RTL (build/rtl/syn25 and build/rtl/abc_final). The worst setup slack of the design is in the done group, which the RTL does not set (see Open).

| Final RTL | with -noabc | without -noabc |
|---|---|---|
| Worst fb setup slack at ss (ns) | +0.51 | -5.84 |
| Worst ref_clk setup slack at ss (ns) | +2.05 | +1.16 |
| Worst done setup slack at ss (ns) | -0.20 | -0.20 |
| Worst hold slack at ff (ns) | +0.116 | +0.116 |
| Cells | 15,711 | 14,865 |

The fb endpoints within 1 ns of failing with `-noabc` are the band tracker's predicted phase (+0.51 ns), the filter's integrator (+0.56 ns) and the tracker's drift magnitude (+0.77 ns). Each is a carry-save level and a 20- to 24-bit carry-propagate adder. The same RTL gave between +0.5 and +1.1 ns on these paths over several runs with small unrelated changes, because ORFS maps with ABC without a clock target: clock_period.txt is empty, as the SDC gives the periods by variable.

## Open

The fb group misses the aim of +1.0 ns before placement by about 0.5 ns. The done group (-0.20 ns, q_held and sign_held) is the input check of q and sign, which the SDC lets settle 0.1 ns before done, against the capture flip-flop's 0.29 ns setup time at ss. It reads the same on the unchanged RTL and is not an RTL path.
