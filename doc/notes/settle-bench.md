# Settling runs with a behavioural oscillator

The settle bench (`signoff sim signoff/eurilo.toml settle --corner CORNER`, `model/loop_bench.py --settle`) keeps the DTC, PFD and TDC on transistors and replaces the DCO, the buffer and the MMD by one behavioural block through d_cosim (`model/behav/eurilo_osc_behav.sv`). The block steps a DCO one period at a time at the frequency of the preset codes, moves it by the fitted fine gain when the fine code changes, and counts its edges with the behavioural MMD, so the analog solver only works around the reference, DTC, PFD and TDC edges. Its fb output goes through a bridge and two kit inverters into the PFD and the logic.

The bench makes the same gain runs as the loop bench at its corner (the DCO at two fine codes, the DTC and the TDC), so the oscillator is fitted at that corner with the preset frequency and the fine gain. It holds the logic in reset for 5 fb edges, because the behavioural DCO needs no settling wait, places the reference with an open-loop run of the same deck, and then runs 36 reference cycles from an error of 5.25 TDC steps. The fine settling of the real DCO (under 9 ns to 50 kHz) is left out of the block, which changes the phase by well under 1 ps a correction.

## Cost

The first trial kept the loop deck's 6.5 ps time-step limit, which the DCO needs but this deck does not, and its placement run cost 3.8 s of CPU a simulated ns. With the tdc bench's 20 ps limit it costs 1.9 s. On the schematic (clean clones, other runs sharing the machine):

| Corner | Commit | Locked cycles at the end | Initial error (ps) | CPU (s) |
|---|---|---|---|---|
| tt | 451831e, gains from an earlier tt run | 22 of 31 | 45.5 | 738 for placement and loop |
| ss | 451831e | 26 | 54.7 | 1116 |
| ff | 451831e | 13 | 41.8 | 1453 |

## Miss at ff

At ff the loop settles within 12 cycles, and its error then stays within 8 ps, but a few conversions near -8 ps read a count of 2 (code -5). The TDC step fitted at ff is 7.5 ps, and the TDC's first threshold sits near half a step, so an error of 8 ps is already past its second threshold. The bench counts a cycle as locked only when its code is within one count and its error within two steps, so the trailing run at ff is 13 cycles against the 20 of the row. The same first threshold doubles the TDC gain near zero (see the model bench's note on the TDC gain), and the loop coefficients are computed from the TDC step fitted over 30 to 90 ps, so in lock the loop runs with about twice its design gain and wanders by about one step. The row lock_corners at ff stays open until the TDC's first threshold or the coefficients' TDC gain is mended.
