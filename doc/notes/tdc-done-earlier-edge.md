# done a fixed time after the earlier edge

The TDC now takes done from the end of its start line. The start line carries the earlier of the two edges, so done rises a fixed time after that edge whatever the interval: 2.24 ns at tt, 2.94 ns at ss and 1.78 ns at ff. Before this change done was buffered from stop19, four stages past the last tap of the stop line, which carries the later edge.

## Cause

With done on the stop line, a conversion ended after the later edge. In acquisition at the slow corner the DTC edge can trail fb by about 5 ns, so done came 7.8 ns after fb, about 2.2 ns before the next fb edge, and the logic captured the decode while it was still settling. Single conversions of the old TDC at ±5 ns put done 7.13 ns after the earlier edge at tt and 7.77 ns at ss.

## Fix

start16 now drives a kit delay cell (sky130_fd_sc_hd__clkdlybuf4s25_1) with a gate load of 1 and 2 µm on its output, and a buf_4 drives done. Stop stages 17 to 19 are removed, and stop16 stays as the load of tap 15, as start16 does on the start line.

A conversion whose later edge comes after done still reads all ones with the right sign. Each tap arbiter sees the start edge alone and grants it, and the sign mutex has decided on the earlier edge. When the later edge arrives, the granted mutexes keep their state, so q and sign do not move. The PFD is unchanged.

Tap 15 decides last. When the interval sits on its threshold, it took up to 400 ps after start15 to decide at ss, so done must follow start15 by that time plus the registers' 100 ps setup. The old TDC had done 458 ps after start15 at tt and 580 ps after it at ss at that threshold. The delay was chosen by single conversions in a copy of the bench deck (the tdc bench's header and cells with the candidate TDC, run directly in ngspice, 20 to 30 conversions each). That copy reads done about 10 ps earlier than the bench because its time steps differ, and a run at reltol=1e-4 read it 5 to 10 ps earlier still, so its figures are compared only with each other.

| Path from start16 to done | done after the earlier edge, tt (ps) | ss (ps) | done after start15 on the 16th threshold, tt (ps) | ss (ps) |
|---|---|---|---|---|
| old TDC, stop19 into buf_2 | 2130 to 2286 | 2778 to 2972 | 458 | 580 |
| clkdlybuf4s18_1, buf_2 | 2217 to 2228 | 2898 to 2912 | 423 | 544 |
| clkdlybuf4s25_1, buf_2 | 2261 to 2269 | 2953 to 2964 | 467 | 598 |
| dlygate4sd1_1, buf_4 | | 2801 to 2814 | | 446 |
| clkdlybuf4s25_1, buf_4 | | 2861 to 2872 | | 506 |
| clkdlybuf4s25_1, gate load, buf_4 | 2226 to 2236 | 2914 to 2927 | 432 | 559 |

The dlygate4sd1_1 path read one late code at 162.47 ps at ss, where q15 changed 45 ps before done. The s25 cell with buf_2 keeps the old margin but would bring done to about 2.97 ns at ss in the bench (estimated from the copy), against the 1.5 to 3 ns after fb for which the logic is timed. The last path is used.

buf_4 replaces buf_2 for the width of done. Near a zero interval the steering mutex resolves slowly, the lines start late and the start pulse ends at the PFD reset as before, so it is shorter. buf_2 into the 51 fF of done took a further 100 ps off a 500 ps pulse at ss and left done at 1.55 to 1.65 V in ordinary conversions. buf_4 with the gate load ahead of it takes 20 to 50 ps off and brings done to 1.74 V at ss and 1.83 V at tt. At ss and −40 °C, single conversions near zero gave the following peaks of done:

| Interval (ps) | 0 | 0.02 | 0.05 | 0.1 | 0.3 |
|---|---|---|---|---|---|
| old TDC (V) | 0.65 | 0.84 | 1.13 | 1.19 | 1.51 |
| clkdlybuf4s18_1, buf_2 (V) | 0.49 | 0.68 | 0.93 | 1.07 | 1.44 |
| clkdlybuf4s25_1, gate load, buf_4 (V) | 0.62 | 0.86 | 1.53 | 1.66 | 1.74 |

The window with no valid done is therefore narrower than before, but it is still there (note on the MMD and TDC at the crossed corners). Near zero done also comes late, by 75 to 115 ps at tt within ±0.03 ps of zero, and by 230 ps in one conversion of the bench at ss, because both lines wait for the steering mutex. The old TDC had the same delay there. In lock at ss this puts done more than 3 ns after fb within about ±0.2 ps of zero.

Note that a PFD flip-flop can come up set. In mismatch sample 1 at tt up was high from the operating point, so start16 and done were already high and the first conversion gave no done edge. The old TDC gave one from its stop line. The bench's warm-up conversion hides this case.

## Bench and fit

The tdc bench adds two conversions at the end of its first pass, fb 5 ns early and then 5 ns late, at about 3% of its CPU. The fb-early one comes first, because after the fb-late one its fb edge would fall in the same cycle. The new figures are:

| Figure | Meaning |
|---|---|
| done_after_earlier_ps | The later of the two ±5 ns figures below |
| done_after_earlier_fb_late_ps | Time from the earlier edge (ref) to done, fb 5 ns late |
| done_after_earlier_fb_early_ps | Time from the earlier edge (fb) to done, fb 5 ns early |
| done_after_earlier_sweep_min_ps | Shortest time from the earlier edge to done over the sweep |
| done_after_earlier_sweep_max_ps | Longest time from the earlier edge to done over the sweep |
| saturation_errors | ±5 ns conversions whose code is not 16 |

The ±5 ns conversions also count in sign_errors, late_codes and rearm_errors. done_delay_ps keeps its meaning, the longest time from the later edge to done over the sweep. The re-arm check now falls 0.5 ns before the next conversion's earlier edge, which is up to 0.2 ns earlier than before for an fb-early conversion of the sweep. power_mw is still taken over the sweep alone. A progress line gives the code-1 transitions and the sign transition.

model/fit_blocks.py now takes done after the earlier edge, and its done_delay_s is the time from that edge. The fit fails if that time spreads by more than 50 ps over its nine conversions, which the old TDC (2134 to 2263 ps at tt) does.

## Results

The runs below are `signoff sim signoff/eurilo.toml tdc --corner CORNER --samples 0 -j 1`, the three at once, in build/tdcwork/final_tt, final_ss and final_ff. CPU time is the user time of the whole command.

| Figure | tt | ss | ff |
|---|---|---|---|
| step_ps | 12.00 | 16.90 | 10.66 |
| step_mean_ps | 7.61 | 10.28 | 6.77 |
| step_min_ps | 3.89 | 0 | 3.5 |
| range_ps | 121.6 | 164.5 | 108.3 |
| Code-1 transitions (ps) | −6.3, 6.3 | −2.85, 2.8 | −5.5, 5.55 |
| done_after_earlier_ps | 2243.2 | 2935.7 | 1783.7 |
| done_after_earlier_fb_late_ps | 2243.2 | 2935.2 | 1783.2 |
| done_after_earlier_fb_early_ps | 2243.0 | 2935.7 | 1783.7 |
| done_after_earlier_sweep_min_ps | 2237.9 | 2926.9 | 1778.3 |
| done_after_earlier_sweep_max_ps | 2349.2 | 3165.0 | 1799.0 |
| done_delay_ps | 2349.2 | 3165.0 | 1798.9 |
| sign_errors, late_codes, rearm_errors, saturation_errors | 0 | 0 | 0 |
| power_mw | 0.444 | 0.416 | 0.477 |
| CPU (min) | 6.4 | 6.1 | 6.9 |

The longest times over the sweep come from a conversion next to zero, where the steering mutex is slow. The first threshold, the mean of the two code-1 transitions, is 0.83 of the mean step at tt, 0.28 at ss and 0.82 at ff. The transitions are bracketed to a quarter of the expected step (2.0, 2.7 and 1.8 ps), so the share at ss may be off by up to 0.27. The same bench on the old TDC at tt (build/tdcwork/base_tt) read step_ps 12.215, range_ps 121.8, done_delay_ps 2226.1, power_mw 0.454 and 8.9 minutes of CPU on a busier machine. Single conversions put the 16th threshold at ss between 162.1 and 162.6 ps with both TDCs, so the thresholds did not move.

The fit's TDC deck alone, run through the functions of model/fit_blocks.py on the bench's header and cells, gave done_delay_s of 2241.6, 2932.5 and 1781.5 ps at tt, ss and ff, spread over 10, 13 and 6 ps, with steps of 8.00, 10.45 and 7.00 ps as before. Its done is wider than before (494, 746 and 341 ps), because it now runs from the earlier edge and buf_4 sharpens it.

Five mismatch samples at tt (`signoff sim signoff/eurilo.toml tdc --corner tt --samples 5 -j 3`, build/tdcwork/final_tt_mc5) read step_ps 12.15, 12.00, 12.40, 15.94 and 12.13, so tdc_step_mismatch is met at 15.94 ps. done came 2234.3 to 2259.7 ps after the earlier edge at ±5 ns and 2228.7 to 2264.0 ps over the sweeps, and no sample counted a sign error, late code, re-arm error or saturation error. The command took 34.0 minutes of CPU for the nominal run and the five samples. The earlier mismatch runs read 15.73, 11.93, 15.70, 12.55 and 12.25 ps. Sample by sample the largest width moved by up to 3.6 ps, within the half step of bracket error that each width carries, and the cause was not looked into further.
