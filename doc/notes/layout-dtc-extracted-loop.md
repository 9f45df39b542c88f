# Extracted DTC in the loop model

The extracted DTC was put into every bench of signoff/eurilo.toml through a layout key. At ss the model bench then failed: no bandwidth fraction could be measured, the cold start did not lock within 6000 cycles at the band-edge fractions 29.37 and 29.69, and the noise budget's runs at 29.37, 29 + 6 LSB and 30 - 1/64 left lock. The benches of that configuration were put back on the schematic with its wire estimates, and the drawn DTC is judged in signoff/eurilo_dtc.toml alone.

## Cause

Extraction moves the DTC step unevenly over the corners. From the model bench's fits (schematic from the clean-clone CI run of commit 05884f8, extracted from `signoff sim signoff/eurilo.toml model --corner ss` with the layout key):

| | tt | ss | ff |
|---|---|---|---|
| DTC step, schematic (ps) | 5.49 | 9.13 | 3.36 |
| DTC step, extracted (ps) | 6.26 | 11.50 | 3.51 |
| Right gain word at 2.9 GHz, extracted (steps) | 55 | 30 | 98 |

The reset word is 62 steps. At ss on the schematic the right word was about 38, so the DTC cancelled the residue with an error of up to 222 ps against the TDC's range of about 165 ps, and about a quarter of the conversions saturated until calibration. Extracted, the error reaches 368 ps, more than half of the conversions saturate, acquisition makes no progress at a band edge, and after three band searches STATUS reports acquisition failed. Where acquisition does end, a shifted start-up waited for quiet conversions that never came and calibration failed (note on calibration from a word twice too large, fixed in the logic), and the runs then locked only after about 4000 cycles, too late for the bandwidth windows.

The ratio of the ss and ff steps grows from 2.7 on the schematic to 3.3 extracted, because the ramp's extra wiring and guard capacitance (about 290 fF against 124 fF of estimates) is largest at ss with the capacitors high. The TDC step moves only 1.5 times between the same corners, so no single reset word and no single scale of alpha and beta serve every corner.

## The transistor loop at tt

The whole transistor loop at tt ran once with the extracted DTC (`signoff sim signoff/eurilo.toml loop --corner tt` with the layout key). It held 22 cycles in lock at the end with no ratio or sign error, drew 13.29 mW, and differed from the behavioural loop by 16.83% of the step, against 22 cycles, 13.23 mW and 19.86% on the schematic in the clean-clone CI run of commit 05884f8. Its gain run measured a DTC step of 6.25 ps and set the gain word to 13944 (54.5 steps). It took 3964 s of CPU on a loaded machine. The problem is the slow corner, not the typical one.

## Acquisition from the far word (fixed in the logic)

Acquisition failed at the band edges because the progress rule counts saturated conversions, and with the word 2.1 times too large more than half of them saturated however far the pull-in had come. The calibration now takes its fast steps already during acquisition, on every conversion whose residue moved, and during the wait of a shifted start-up on every such conversion rather than on the saturated ones only; a run of 12 updates one way quadruples the step until the run breaks; and after a shifted start-up the word is the mean of the one window after the first converged one instead of one, two or four. With the ss fit of the extracted DTC (`model/fits/ss_extracted.json`), single event-driven runs from ENABLE (seed 201) locked at these cycles:

| fraction | logic of commit 7b2e6a3 | steps in acquisition | and the gear | and one window after a shifted start-up |
|---|---|---|---|---|
| 29.3686 (band 8 low edge) | never (ACQFAIL) | 1660 | 1396 | 1396 |
| 29.6881 (band 8 high edge) | never | 1726 | 1406 | 1406 |
| 29.5 | 4123 | 2922 | 2634 | 1866 |
| 29.000 | 4070 | 4070 | 2726 | 1958 |
| 28.8 | 1922 | 1651 | 1390 | 1390 |

The logic bench's case cold_band_edge_ss_extracted runs the first line. Steps on saturated conversions only, during acquisition and the shifted wait, locked at 1423, 1835, 2301, 2518 and 1651 cycles.

## The model on the extracted DTC with this logic

`signoff sim signoff/eurilo.toml model --corner CORNER` with the DTC's layout named in signoff/eurilo.toml, on this logic but for the averaging after a shifted start-up (the first converged window and the next one averaged, which locks at the same cycles in the runs above):

| row | tt | ss | ff |
|---|---|---|---|
| bandwidth (MHz, worst) | 2.98 | 4.45 | 0.52 |
| cold start (µs) | 8.27 | 8.77 | 8.56 |
| jitter (ps, estimate) | 1.14 | 1.55 | 1.20 |
| spur (dBc) | -40.8 | -40.11 | -36.72 |
| monitor (ppm) | +162.71 | +162.70 | +162.62 |

Every cold start now locks and every bandwidth and noise run locks in time. The jitter at ss, 1.55 ps, misses the stretch row (1.5 ps), which the schematic meets (1.20 ps): its DTC ramp-noise part (from .noise at the ramp node) is 0.785 ps against 0.451 ps on the schematic, and its quantization part 1.32 ps (29 + 8 LSB) against 1.10 ps; the extracted DTC's INL over the whole range is 3.1 ps at ss in that run's fit. What in the extracted netlist raises the ramp noise was not isolated. With the word scaled against its reset value the bandwidth at ss reaches 4.45 MHz, because the extracted DTC's step moves 1.84 times from tt to ss while the loop gain would need 1.14 (TDC step over fine gain in the fits).

A scale a quarter of the way from one to that ratio read 2.79, 3.18 and 0.65 MHz at tt, ss and ff, with jitter 1.20, 1.82 and 1.11 ps and spurs -41.24, -38.59 and -36.27 dBc: the ss bandwidth came down, the ff one stayed low (at 29.5), and the jitter at ss rose with the quantization part at 30.0005 (1.65 ps). The logic keeps the full ratio.

## Status

Fixed. The acquisition is fixed in the logic, and the ramp driver's narrow fingers, which made the step at ss grow to 11.5 ps, are widened (note on narrow fingers in the DTC's ramp driver). With the redrawn layout the extracted step at ss is 9.93 ps, the right word there about 34.6 steps, and the model bench on the extracted DTC meets its cold start, jitter, jitter stretch and monitor rows at every corner (jitter 1.05, 1.39 and 1.24 ps at tt, ss and ff, estimate). Every bench of signoff/eurilo.toml now simulates the extracted DTC, merged for simulation by layout/merge_extracted.py.
