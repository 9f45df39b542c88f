# Logic bench

The logic bench runs the logic of `rtl/` in the event-driven loop model through a set of cases and checks each against its own pass criteria. It is a command bench with no corners, because each case names the corner fit it runs on. You run it by hand with

```
python3 benches/logic_bench.py
```

It calls `make event` (which rebuilds only when `rtl/` or `model/event/` changed), runs every case in `tests/cases/logic/` on two workers, judges them, and runs `benches/logic_reset.py`, whose `reset_unknowns` line it passes on. Traces and logs go to `$SIGNOFF_DIR`, or to `/tmp/logic_bench` when that is not set. Each case prints one line, PASS or MISS with the figures that decided it, and the last two lines are `failures = N` (cases that missed) and `reset_unknowns = N`. The bench exits non-zero only when something could not run: a failed build, a crash of the model, a missing or unreadable trace, or a reset test without its line. A missed case never changes the exit code.

From a clean build the bench takes about 49 s of CPU (34 s of wall time on two jobs), of which the Verilator build is about 40 s. With the model built, it takes about 8 s (run monitor-logic, 24 cases).

## Checks

Each case file lists its criteria on `expect` lines. A criterion that names a trigger (`LOCKED+300 dco_halt`) is measured from the cycle at which that write or move took place. If it never took place, the criterion misses.

| Criterion | Passes when |
|---|---|
| lock_within_us T | LOCKED is reached within T µs of the write that sets ENABLE |
| band | the final coarse band is the one that puts the target's fine code nearest mid-scale, or one that puts it within 64 to 191 (from the fit's band table) |
| gain_pct P | the GAIN readback at the end is within P% of 256 × DCO period / DTC step at the target, with the case's DTC factor |
| locked_end | the last cycle is locked and STATUS reads LOCKED |
| no_loss_after WHEN WHAT | lock holds from the trigger to the end |
| relock_within_us WHEN WHAT T | locked at the end, and the last unlocked cycle after the trigger is within T µs of it |
| loss_cause WHEN WHAT C N | lock drops within N cycles of the trigger with STATUS LOSS = C, and band search runs again |
| calibration_failed | STATUS CALFAIL is set and GAIN equals the reset word |
| calibration_shifted | STATUS CALSHIFT is set |
| fine_reads | every FINE read equals one of the fine codes of the 32 cycles up to it, judged only where fb ran for all of those cycles (FINE holds while band search stops fb) |
| saturated_before_lock N | at least N saturated TDC codes between ACQUIRE and lock |
| tries N | at most N band searches before the first lock, and ACQFAIL clear |
| state_at WHEN WHAT S | the trigger fell in STATUS state S |
| monitor_count WHEN WHAT | the monitor run started by the trigger ends with DONE and neither ERROR nor TDCMISS, in lock throughout, MONCOUNT within 2 of 128 × the ratio, and TDCMEAN and TDCRMS within 0.01 step of the mean and rms of the trace's decoded codes over the 4096 cycles from three cycles after the gate opens |
| monitor_error WHEN WHAT | after the trigger MONCOUNT reads 0 at every cycle, ERROR is set within 4122 cycles (lead, gate, wait and 2) and DONE is set at the end |
| monitor_cleared WHEN WHAT | MONCOUNT was nonzero at the trigger, and from the next cycle to the end of the new gate MONCOUNT, TDCMEAN, TDCRMS, DONE and ERROR all read 0 |

The tolerance of the word, 1%, was chosen before the runs. It is looser than the 0.4% gain error of the spur budget, which the model bench judges.

## Cases and results

Every case runs with 0.5 ps rms of reference jitter and its own seed. The results below are from the RTL as it stands with this note.

| Case | Fit | What it does | Result |
|---|---|---|---|
| cold_28p8 | tt | cold start at 28.8 | PASS, lock 13.29 µs, band 17, word −0.41% |
| cold_29p5 | tt | cold start at 29.5 | PASS since commit 759a931, word −0.02% (lock 15.80 µs, band 11); MISS before it, −1.11% |
| cold_30p2 | tt | cold start at 30.2 | PASS, lock 12.78 µs, band 6, word +0.38% |
| cold_band_edge | tt | target on the top edge of band 12 | PASS, lock 10.29 µs, band 11 (fine 109) |
| gain_off_ss | ss | reset word 50% high | PASS, word +0.50% |
| gain_off_ff | ff | reset word 50% low | PASS, word −0.01% |
| fb_stopped | tt | DCO halted for 40 cycles in lock | PASS, lock lost after 11 cycles on LOSS 3, locked again 10.06 µs after the restart |
| calibration_fails | tt | DTC full scale 300 ps, short of the 339 ps period | PASS, CALFAIL, word back at 62.00 |
| near_29p001 | tt | fraction 29.001 | PASS since commit 759a931, word −0.34%; MISS before it, −1.31% |
| near_29p999 | tt | fraction 29.999 | PASS, CALSHIFT, word −0.18% |
| near_30p0005 | tt | fraction 30.0005 | PASS, CALSHIFT, word −0.34% |
| retune_29p99_30p01 | tt | commit of 30.01 in lock at 29.99 | PASS, no unlocked cycle, no mixed FINE read in 5336 |
| saturated_ff | ff | reference phase stepped by 4.9 ns as acquisition starts | PASS, 407 saturated codes, one band search |
| retune_locked | tt | commit of 30.2 in lock at 28.8 | PASS, locked again after 12.71 µs |
| retune_acquiring | tt | the same commit 10 cycles into the first acquisition | PASS, locked again after 19.06 µs |
| drift_29p5 | tt | DCO 3 MHz slower and DTC step 3% longer in lock | PASS, no unlocked cycle, word −0.60% |
| drift_29p999 | tt | the same move at 29.999 | PASS, no unlocked cycle, word +0.36% |
| backstop_ss | ss | DCO 6 MHz faster as acquisition starts, target at fine 234 | PASS, one band search, 200 saturated codes |
| backstop_ss_nfrac0 | ss | the same at 29.000 with the DCO 14 MHz faster | PASS, one band search, 183 saturated codes |
| monitor_2p88 | tt | monitor run in lock at 28.8 | PASS, MONCOUNT 3687 against 3686.4 (+163 ppm), TDCMEAN −0.002 and TDCRMS 0.509 steps as in the trace |
| monitor_2p95 | tt | two monitor runs in lock at 29.5 | PASS, MONCOUNT 3776 both times, every result 0 from the second start to its gate's end |
| monitor_3p02 | tt | monitor run in lock at 30.2 | PASS, MONCOUNT 3866 against 3865.6 (+104 ppm) |
| monitor_dco_stopped | tt | a healthy run, then a run in which the DCO stops half way through the gate | PASS, 3776 first, then MONCOUNT 0 throughout and ERROR 4121 cycles after the start |
| monitor_prescaler_stopped | tt | a healthy run, then the prescaler alone stopped in lock before the next run | PASS, 3776 first, then MONCOUNT 0 throughout and ERROR 4121 cycles after the start, still locked |

The bench reported `failures = 2` until the calibration was mended (note on the calibrated word about 1% off), and reports `failures = 0` on commit 759a931. Earlier failures that the cases found and that the logic now passes are in the notes on band search after an MMD restart, on the gain word walking in lock and on the retune from 29.99 to 30.01.

## Planted bug

`tests/faults/lock_armed_in_band_search.patch` arms the loss-of-lock detector at the first lock and leaves it armed through later band searches. Applied to a copy of the project, the bench reported `failures = 4` against 2 without it, before the calibration was mended. fb_stopped and retune_locked miss, because the saturated codes of each band search's pull-in restart the search and the loop never locks again.
