# Settling limit of the loop bench's placement

The first clean-clone CI run with the extracted DTC (commit 4cb4fda) stopped the loop bench at ff: "open-loop errors 450.3 324.2 198.2 72.1 -394.8 -394.4 -401.5 ps have not settled". The tt and ss runs passed and the bench's rows at ff had no figure.

## Cause

The placement runs the loop open (α and β at zero) and shifts each later reference edge by the last open-loop error, after checking that the last two errors agree. The limit was 1.5 DTC steps. The DTC code is rounded by first-order error feedback, so the delay of each conversion is off by the difference of two quantization remainders, and two conversions can be up to two DTC steps apart; the DTC's INL between their codes adds to that. At ff on the extracted DTC (3.49 ps step, gain word 24998) the last two behavioural errors lay 7.1 ps, 2.04 steps, apart. On the schematic the same check had passed with other codes.

## Fix

The limit is now two DTC steps and 5.5 ps, twice the largest peak INL over all codes extracted (2.7 ps at ss), in `settled_limit` of `model/loop_bench.py`, with a test on the errors above and on the transient before the DTC follows the modulator, which moves the error by about 126 ps a cycle and still fails. The clean-clone CI run of commit 49c599d then ran the loop bench at ff to its end: no ratio or sign error, 16.10 mW, and 25.64% of the step from the behavioural loop (row model_agreement, pending). The tt and ss runs read the same as before, because a passing check does not change the shifts.
