# Gain word walking in lock

With an earlier version of the in-lock calibration, the event-driven loop locked at tt with a good word and then walked it away at a steady 0.2 LSB (Q8.8) a cycle. At 28.8 the word rose from 16160 at lock to 16551 after 3000 cycles (right word 16177, +2.3% at the end). At 30.2 it fell from 15532 to 14970 (right word 15427, −3.0%). At 29.5 it held at −0.5%. The walk was the same with the DTC INL table off and with the reference jitter off, so neither caused it, and its sign followed the side of the integer on which the fraction lay (0.8 and 0.2).

## Cause and fix

Tracking takes the sign of a rebuilt phase error (the TDC code plus the phase the loop absorbed, from the fine code's deviation from its mean). In that version the rebuilt error carried an offset from the mean of the fine code, so its sign stayed constant for long stretches. The logic now leaks the absorbed phase over 512 cycles, takes the mean from a 4096-cycle average of the fine code, and removes a 128-cycle average from the rebuilt error before its sign, as the note on gain tracking in lock describes. The walk was gone with that change. No run separated which part of the change removed it.

After the change the word stays near the right one over the whole run.

| Case | Right word | Range of the word, cycles 1000 to 4000 |
|---|---|---|
| cold_28p8 | 16177 | 16094 to 16256 |
| cold_30p2 | 15427 | 15377 to 15536 |

## Tracking held after a supply move

The case `drift_29p5` moves the DCO 3 MHz slower and the DTC step 3% longer 500 cycles after lock, which moves the right word from 15793 to 15333. With the same version of the calibration the word read back 15804 from about 2500 to 16000 cycles after the move and only then ran to about 15330, so tracking sat out about 120 µs. The changes above also removed this. Tracking now starts 1024 cycles after lock, and again after the loop filter's integrator jumps by more than 2 codes from the fine code's mean (as at a DCO step), and makes no update in between.

| Case | Right word after the move | Word, 2000 and 34000 cycles after the move |
|---|---|---|
| drift_29p5 | 15333 | 15501, 15245 (−0.6%) |
| drift_29p999 | 15079 | 15353, 15121 (+0.3%) |
