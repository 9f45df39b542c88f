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

## Status

Not fixed. The ways out are a DTC whose step spreads less over the corners (a ramp current that tracks the TDC's inverter delay, or less fixed load on ramp), or a coarse measurement of the DTC gain before acquisition so that acquisition starts from a word near the right one. The pending list holds it as dtc_extracted_loop.
