# Retune from 29.99 to 30.01

The case `retune_29p99_30p01` locks at 29.99 (tt fit, band 8, fine about 74) and then writes NINT 30, NFRAC 655 and COMMIT. The first version of the commit lost lock. On the fb edge where the commit landed, the ratio read 31 on two periods in a row where 30 was due (30.01 asks for 31 only once in a hundred periods). fb came one DCO period late and then two (+333 ps and +662 ps), the TDC saturated, the proportional path kicked the fine code from 73 to 36, the code ran to its rail, and lock dropped with LOSS 2 (fine code at an end). Band search then ran again.

## Cause

The modulator's accumulator and its carry run one period ahead of p. The commit gave the modulator the new NINT and the new NFRAC on the same fb edge, so the first period after it added the new base (30) to a carry computed with the old fraction (0.99, which carries almost every period). With the accumulator kept across the commit, 29 + 0.99 and 30 + 0.01 give the same fb edges, so the jump came from the mixed period alone.

## Fix

NINT now reaches the modulator one fb edge after NFRAC, so the new base never meets a carry of the old fraction, and NFRAC follows a commit in every calibration state (see the note on the retune across an integer). After the change the case holds lock through the commit with no unlocked cycle, and none of the 5336 FINE reads judged over the register port is a mixed value.
