# Model bench at ff with a narrow loop

With the pipelined logic (two cycles of latency, alpha and beta scaled by 0.767) the model bench at ff stopped in the rehearsal CI run of commit 879cf76. At 29.5 the loop's response to the reference modulation was already 6.4 dB down at 0.5 MHz, the lowest frequency measured, so no bandwidth was found there. cold_start, jitter and monitor, which were met before, were then not measured at ff.

## Cause

After calibration the logic still scales alpha and beta by the reset word over the calibrated word, and in lock by LOCKSCALE. At ff the DTC step is 0.59 of tt, so the calibrated word is large and the words in lock end lowest there. With the 0.767 scale and one more cycle of latency the loop at 29.5 fell from 0.60 to 0.37 MHz. The noise budget's fit of the TDC gain in lock then reached the low end of its grid (0.50).

## Fix

The bench also modulates at 0.25 MHz, so a loop down to about 0.2 MHz is measured, and the TDC-gain grid of the fit runs from 0.1 to 12. `signoff sim signoff/eurilo.toml model --corner ff` then printed every figure: bandwidth 0.37 MHz (row missed, listed), cold start 9.9 us, jitter 1.25 ps, spur -43.16 dBc, monitor +162.65 ppm, 474 s of CPU. The narrow loop itself is the bandwidth row's open cause. The change was not rerun at tt and ss.
