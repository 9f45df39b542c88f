# DTC design and bench

The DTC delays the rising reference edge by a time set by a 7-bit code. The input is buffered and drives a ramp inverter (1.74 µm nfet, 16 µm pfet) whose output node, ramp, carries a binary-weighted switched MIM load. The unit is a 1.5 × 1.5 µm sky130_fd_pr__cap_mim_m3_1 (5.4 fF at tt), and bit k switches 2^k units. A fixed load of 64 more units is always on ramp. When in rises, the nfet discharges ramp at a nearly constant current, so the time to reach the threshold of the restoring stage grows with the selected capacitance. Three restoring inverters give out a sharp rising edge. Only the rising edge of out is used, and a higher code gives a longer delay.

Each unit has its MIM top plate on its own plate node and its bottom plate on ramp. A selected plate is held at vss by an nfet (xground). An unselected plate is tied to ramp by a second nfet (xtie). The tie conducts only while ramp is below vdd minus its threshold, so during most of the falling ramp the plate just follows and its small junction load is all that ramp sees. Because the tie equalizes the plate every cycle, an unselected unit holds no charge from one cycle to the next. The bottom-plate parasitic (15% of the MIM, as a wire estimate) is then part of the fixed load on ramp.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V rail |
| in | input | Reference clock, rising edge delayed |
| code6 ... code0 | input | Delay code, MSB first, one unit per LSB |
| out | output | Delayed reference, drives the PFD ref input |

## Timing

The code must change only while in is low. In the loop it is retimed on the falling reference edge, and the bench changes it there through sky130_fd_sc_hd__buf_2 cells. The longest delay (ss, code 127) is 2.76 ns, so a high phase of 5 ns leaves more than 2 ns of margin. The ramp pfet recharges the full load within the 5 ns low phase at ss.

## Bench

benches/dtc.sp drives in from a 100 MHz pulse source with 50 ps edges through sky130_fd_sc_hd__buf_2, and loads out with the clock pin of a sky130_fd_sc_hd__dfrtp_1 and 5 fF of wire. One transient steps the code from 0 to 127, one code per reference cycle, and then returns to code 0. The delay of each cycle is taken from in to out at vdd/2. You run it with `signoff sim signoff/eurilo.toml dtc --corner tt --samples 0`.

| Figure | Meaning |
|---|---|
| full_scale_ps | Delay at code 127 minus delay at code 0 |
| step_ps | Mean LSB, full_scale_ps / 127 |
| inl_ps | Peak end-point INL over all 128 codes |
| inl_used_ps | Peak end-point INL over the range used, codes 0 to used_codes |
| used_codes | First code whose delay exceeds code 0 by one period at 2.88 GHz (347.2 ps) |
| dnl_ps | Peak difference of any step from step_ps |
| min_step_ps | Smallest step, positive for a monotonic DTC |
| history_ps | Delay at code 0 right after code 127 minus the first delay at code 0 |
| delay0_ps | Delay at code 0 |
| power_mw | Mean power from the DTC supply over the code ramp |

Each run also writes dtc_delays.txt in its run folder, with the columns code and delay_ps for codes 0 to 127. The loop model can read the INL shape from it.

## Results

These figures come from the schematic with estimated wire loads. The crossing runs used `--at temp=-40` on ss and `--at temp=125 --at vdd=1.71` on ff.

| Figure | tt | ss | ff | ss, -40 °C | ff, 125 °C, 1.71 V |
|---|---|---|---|---|---|
| full_scale_ps | 697.8 | 1160.4 | 427.0 | 1044.9 | 517.4 |
| step_ps | 5.49 | 9.14 | 3.36 | 8.23 | 4.07 |
| inl_ps | 0.60 | 0.58 | 0.60 | 3.22 | 0.41 |
| inl_used_ps | 0.16 | 0.03 | 0.41 | 0.58 | 0.21 |
| used_codes | 64 | 38 | 104 | 42 | 86 |
| dnl_ps | 0.05 | 0.09 | 0.06 | 0.30 | 0.04 |
| min_step_ps | 5.46 | 9.04 | 3.31 | 7.94 | 4.03 |
| history_ps | -0.02 | -0.94 | 0.02 | -0.03 | -0.03 |
| delay0_ps | 1081 | 1597 | 766 | 1488 | 937 |
| power_mw | 0.356 | 0.374 | 0.336 | 0.361 | 0.323 |

Each corner run took 2.1 to 2.5 minutes of CPU.

Five mismatch samples at tt (`--samples 5`, 13 minutes of CPU with the nominal run) gave full_scale_ps from 679.4 to 704.4 ps, inl_ps from 0.62 to 0.94 ps, inl_used_ps from 0.23 to 0.57 ps, dnl_ps from 0.11 to 0.58 ps and min_step_ps from 5.15 to 5.42 ps, so every sample is monotonic.

## Limits and open points

Full scale at ss is 1.16 ns, about 10% above the 1.05 ns expected in the Eurilo architecture (Blocks), and the step there is 9.1 ps against the 8.5 ps of its jitter budget (Budgets). The spread from ff to ss comes from the MIM corners (about 1.75 from low to high) and the ramp current, and no sizing here reduces it.

At ss and -40 °C the INL over all 128 codes is 3.2 ps, which is above 1.2 ps. Over the range used it is 0.58 ps. The bow comes from the restoring stage and is described in dtc-slope-bow.md.

A jump from code 127 to code 0 at ss shortens the next delay by 0.94 ps (dtc-history.md). From code 40, the top of the range used at ss, the same jump costs 0.04 ps.

The DTC has not been drawn, so no figure here comes from an extracted layout.
