# Pipelined band tracker

## Six cycles of latency

With the TDC word registered on fb and the modulator's accumulator one cycle ahead of p, a shift of the band tracker reaches the TDC word six fb cycles after the word it was made from: the shift register, the accumulator, the ratio and p, the fb edge and the TDC word's register. Acting on the word alone at the first design's gain (160/65536 DCO period a half step), the tracker overshot by the shifts on their way and was unstable at that latency.

The tracker now predicts the phase. Within the TDC's range it takes out at once the phase of the word (828/65536 DCO period a half step, the 4.28 ps half step at tt against the DCO period at 2.95 GHz) plus the shifts still on their way. The first design took 415 for that factor in the drift's end correction, which mattered little while its error sat at the same value at both ends of the window. When a saturated error changes sign, it is seen six cycles after the crossing, so the five shifts made meanwhile are first taken back at the slew they were made with.

## Drift readings and the pull-in

The predictor has no term for a frequency offset. A drift of d DCO periods a cycle leaves a steady phase error of about six times d, which reaches the TDC's range near 0.07 period a cycle (2.2 periods over the window). Near the target the tracker then falls into a cycle of saturated and linear conversions. In tb_logic_loop at 28.8 two readings of band 18 gave +1.97 and +1.56 periods, so the sixth step can keep the farther band when the target lies near the middle of two bands. Three changes were tried and not kept:

| Change | Result |
|---|---|
| a learned drift rate, added seven times over to the prediction | testbench passed; logic bench missed retune_acquiring (20.37 µs), saturated_ff (two band searches) and drift_29p5 (-1.02%) |
| the window opened once eight conversions in a row were within range, after 24 to 56 cycles of pull | retune_acquiring 20.09 µs |
| after taking back, one step of the halved slew and six cycles of waiting | testbench picked the farther band with the ff-like models and at 28.8 |

The drift reached the sequencer eight cycles later than in the first design, and after the event-driven model was changed to raise done a fixed time after the earlier edge, retune_acquiring relocked in 20.21 µs against its 20 µs limit. The tracker now forms the drift's sign and magnitude itself (the magnitude of a negative drift is its complement, one LSB short), which saves the sequencer's register, and the pull is 48 cycles instead of 56, so a band step takes 98 cycles. With a pull of 50 the logic bench missed retune_29p99_30p01: band search ended in that cycle of saturated conversions, acquisition started 550 ps off and the phase reached -520 ps, and a FINE read returned a code (191) that the fine register held between two of the bench's cycle samples. With 52, drift_29p5 read -1.69%.

Over seeds 1 to 16 of 21 logic bench cases the final logic missed twice, both relock times: retune_acquiring at seed 7 (22.17 µs) and fb_stopped at seed 1 (20.06 µs). The first design missed neither of those two over the same seeds, and missed drift_29p5 three times. A rate term in the tracker, with its own pipeline so the prediction stays within the cycle, is the fix left open.
