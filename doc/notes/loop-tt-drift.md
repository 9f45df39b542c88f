# Typical loop missed lock

The first whole transistor run at tt (35 cycles from a 45 ps phase error, ratio 29.37, coarse 12, fine preset 155) corrected the first error with the right sign and crossed zero after nine cycles. The error then ran away the other way, to -79 ps, while the fine code climbed from 143 to 182. Every proportional correction had the right sign (0 wrong of 28) and every divider period matched its command (0 of 34), so the logic and the divider behave as intended.

A fine code 27 above the preset should slow the DCO by about 3 MHz, yet the feedback drifted early by 5 to 8 ps a cycle at the end, so the DCO ran about 2 MHz fast. The cause was the DCO's tail bias, which recovered from start-up with a time constant of about 200 ns while the 12 ns gain runs had read the DCO 4.6 MHz slow (dco-tail-gate-drift.md).

## Fix

The DCO's tail gate no longer has the slow filter, and the loop bench reads the DCO after it has settled and holds the logic in reset until then (loop-settled-start.md). The run below is `signoff sim signoff/eurilo.toml loop --corner tt -j 1 --out /tmp/loop_runs/trial2` on the schematic, with the fixed DCO and the circuits of 20 December 15:07.

| Figure | Value |
|---|---|
| coarse_preset, fine_preset | 12, 195 |
| dtc_step_ps, tdc_step_ps, k_fine_khz | 5.4896, 8.5714, 109.634 |
| alpha, beta | 2.3248, 0.05884 |
| initial_error_ps | 57.46 |
| ratio_errors (of 31 periods) | 0 |
| sign_errors (of 6 conversions) | 0 |
| locked_cycles (of 32) | 22 |
| tdc_rms_halfsteps, phase_rms_ps | 2.153, 6.018 |
| power_mw | 12.648 |
| cpu_seconds, wall_seconds | 3217.2, 2986.1 |

The error fell from 57 ps to 0 in eleven cycles and then stayed between -11 and +2 ps, while the fine code settled between 194 and 197 around its preset of 195. The open-loop placement run had drifted by only +0.35 ps a cycle, so the DCO now starts within a fraction of a fine step of the target. Two of the 31 conversions disagreed with the analog phase error at the PFD by more than one count.

## Start-up edge of the logic

In that run the loop applied a conversion two cycles before the bench expected. fb starts high at the operating point, and the logic counts that level as a rising edge, so it left reset one fb crossing early. Its first conversion was the one paired with the edge after the long hold, when the PFD had held dn high since the first fb edge. That conversion read -17 half steps, lifted the fine code to 233 for one cycle and moved the next fb edge 12.45 ps late. The second conversion was past the TDC range, so the run started from 57.5 ps after two kicks instead of from 45 ps.

The open-loop errors that the placement run measures at the right edges show why the second one saturated. The DTC code is 0 while the logic is in reset and follows the modulator only from the third conversion after reset, so the first errors differ from the steady one by the uncancelled fraction. A placement run made after the fix (`signoff sim signoff/eurilo.toml loop --corner tt -j 1 --out /tmp/loop_runs/check3`, circuits of 15:58) read 280.6, 154.5 and -312.6 ps at the first three conversions.

The bench now counts the start-up edge when fb starts high, lets two conversions pass in reset to clear the PFD, reads five open-loop conversions from the first one the loop applies, and moves each of the first reference edges by its own error so that every conversion starts at the wanted error. Later edges take the shift of the last conversion, and the bench stops if the last two open-loop errors differ by more than 2 ps. These fixes were made after the whole run above, and the whole loop has not been run with them.
