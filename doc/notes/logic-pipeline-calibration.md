# Calibration with pipelined updates

## Residue alignment

With the TDC word registered on fb and the modulator one cycle ahead, the residue after fb edge n sets the DTC code of the conversion that is registered at edge n + 3. The residue's flags (moved, high) are delayed by three edges to meet the registered word. With a delay of two or of four edges the word ran far off in the logic bench's cold_29p5 and gain_off_ss cases (about 27000 against 15800 in Q8.8). The rebuilt error in lock pairs the TDC word with the absorbed phase of every fine code before its fb edge, and the check rebuilt_aligned fails if that pipeline is one cycle off either way.

## Start-up word at one half

With two cycles of loop latency, the mean of the window after the first converged one, as the first design took after a shifted start-up, read the word in gain_off_ss within 0.47% rms over seeds. The mean of the first converged window and the one after it (512 updates) read 0.35%. Up to four windows took the cold start at ss over 20 µs.

## Shift of the fraction

A step of 1/16 in the fraction, into the shifted start-up and back, made the loop overshoot by over 400 ps, and the fb edge slipped past the reference edge. The fraction now moves by 256 a cycle over 16 cycles. At 64 a cycle backstop_ss no longer saturated the 100 codes before lock that it needs.

## Error offset at 0.8

tb_logic_loop at 28.8 read the word 1.02% low at 2500 cycles. The first quiet window's mean was 62.57 against 63.25: the word stepped down while the loop settled from pull-in, with the error moving from -54 ps to zero. At 0.8 two of five residues are high, so a sign-LMS step on an offset error moves the word one way. The fast decision now compares the error with its own running mean over about 16 conversions. Over 33 fractions at NINT 28 the word at 2500 cycles then read within 0.35% rms and never over 1%, against 0.37% and one point at -1.06% before, and 0.34% and one point at -1.05% for the first design.
