# Calibration shift rails the fine code in a band kept too low

With a sixth of the DCO's fixed capacitance as MIM, the model bench at ss stopped in its noise budget: one bandwidth run at 29 + 1 LSB (seed 102, reference phase modulated by 0.5 ps at 6 MHz) locked at cycle 4669, too late for its window from cycle 6000 (`signoff sim signoff/eurilo.toml model --corner ss`, this tank with the previous logic).

## Cause

Band search kept band 11 in two of its three searches. The target sat at fine 53 there, 8.9 MHz above the band's middle, with band 10's middle 5.2 MHz above the target. Near an integer, start-up calibration moves the fraction 1/16 higher, which is 6.25 MHz, and the top of band 11 (fine 0) was 2906.22 MHz against the 2906.25 MHz wanted. The fine code sat at 0 for 512 cycles, the rail stall restarted band search, and the second search kept band 11 again. The third kept band 10 (fine 170), and the loop locked 46.6 µs after ENABLE. The other five seeds kept band 10 at once and locked by cycle 2280.

The same event can happen with any band table where the target lies less than 6.25 MHz below a band's top and band search keeps that band. The drift readings of the two bands next to the target differ by about 20% from run to run and saturate near one band, so the sixth step does not always keep the nearer band. With the all-NMOS tank the model bench's fractions did not land in such a spot at ss.

## Fix

The code monitor now flags a rail stall with its end (fine 0 or 255). The first rail stall after a band search steps the coarse code by one towards that end (a lower code at fine 0) and acquires there after one settle, pull-in and window, without a new search and without counting a try. A second rail stall, or one at coarse 0 or 31 towards the end, restarts band search as before.

## Runs

- Logic bench case cold_29p00002_ss_rail (the same run on the model bench's ss fit of this tank, `model/fits/ss_model_bench.json`): the previous logic never locks in 4000 cycles (state CALIBRATE at the end), and the new logic locks at cycle 2753 in band 10 with the word 0.43% from the right one.
- Model bench at ss with this tank and the new logic: every run completes, and the six bandwidth seeds at 29 + 1 LSB lock by cycle 2753.
- RTL testbenches: tb_sequencer checks a rail stall at each end, the one step a search, the second stall and a stall at coarse 0. The planted bug rail_hop_wrong_side, which steps to the wrong side, fails rail_hop_fast.
