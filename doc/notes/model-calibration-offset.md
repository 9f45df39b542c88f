# Calibrated word about 1% off

Two cases of the logic bench end with a word just outside the 1% that the bench allows.

| Case | Right word (Q8.8) | Word at the end | Error |
|---|---|---|---|
| cold_29p5 (tt, NFRAC 0.5) | 15793 | 15617 | −1.11% |
| near_29p001 (tt, NFRAC 66) | 16065 | 15855 | −1.31% |

At NFRAC exactly 0.5 the residue takes only two values, and the sign-based update settles below the best word. Over eight more jitter seeds (21 to 28) cold_29p5 ended between −0.97% and −1.81%, and with seed 26 a run of 30000 cycles stayed between −1.6% and −2.1% from lock to the end, so this is a bias rather than scatter. Near an integer the start-up calibration runs 1/16 further in and scales the word by the ratio of the two periods, and in-lock tracking closes the remaining error slowly (the logic's own testbench went from −1.2% to −0.7% over 300 µs at 29.001). Over the same seeds near_29p001 ended between −1.24% and +0.32%, about 66 µs after lock.

The start state of the logic also moves both results. With every flip-flop starting at 0 (which skips the fb domain's asynchronous reset, see the note on the event-driven loop model) cold_29p5 read +0.06% and near_29p001 −0.81%.

Both are fixed in the calibration RTL (see the note on the calibration bias): the in-lock update is now linear against a high-passed residue, and start-up runs 1/16 away from one half. The bench on commit 759a931 reads −0.02% for cold_29p5 and −0.34% for near_29p001, and every case passes.
