# MMD window of cell 0 stayed open

The first divider had a TSPC cell 0 and three static cells. At ss with a 3.3 GHz clock, ratio 17 divided by 18, because cell 0 swallowed in two consecutive cycles. In that version ck1 rose 191 ps after the clk edge, and the gated modulus signal from cell 1 (its q2 AND the modulus from cell 2) fell 591 ps after the same edge. Cell 0 samples its swallow term two clk periods (606 ps) after that edge, and its own q2 rises about 90 ps after the preceding one, so the stale window overlapped the next cycle.

Cell 1 is now TSPC, and its q2 goes straight into the swallow stack of cell 0 in place of the gated signal. At ss and 3.3 GHz c1q2 falls 287 to 293 ps after the clk edge, about 100 ps before q2 of cell 0 rises. Cells 2 and 3 stay static, because their windows have a whole ck1 period of margin.
