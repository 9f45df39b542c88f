# Calibration from a word twice too large

With the extracted DTC in the model bench, every near-integer and one-half case at ss ended with CALFAIL and the reset word restored, and the bandwidth runs at 29.000 locked too late for their windows (cold start up to 11.2 us, calibration excluded).

## Cause

The extracted DTC's step at ss is 11.5 ps against 9.1 ps on the schematic, so the right word there is about 30 steps against the reset word of 62. A shifted start-up waits for 128 conversions in a row free of saturation before it calibrates. With the word more than about 1.8 times too large, the cancellation error at the shifted fraction keeps the TDC saturated, the quiet conversions never come, and the 2048-cycle time-out sends calibration to FAIL. The event-driven model showed it plainly at the ss fit: the same case passed with the DTC step scaled to 10.0 ps or with DTCGAIN written to 30 steps, failed at 10.5 ps, and no value of CALSTEP changed the outcome.

## Fix

In the shifted wait, each saturated conversion now takes a fast sign-LMS step of the word, with the same end-of-range check as the fast phase. Once the word is close enough for the TDC to leave saturation the wait goes on as before, so cases that never saturate there are unchanged. At the extracted ss fit the case at 29.000 now calibrates to 29.9 steps. The logic bench case gain_far_ss starts 2.1 times too high at the schematic ss fit near an integer, which the earlier RTL never left (word held at 80 steps), and now ends within 0.11% of the right word.
