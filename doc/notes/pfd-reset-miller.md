# Later edge slowed by the PFD reset gate

In the first PFD the reset NAND took its inputs straight from up and dn. The NAND output only falls when the later of the two rises, so only that edge carried the gate's Miller charge. At tt with a 120 ps interval, the later edge took 49.6 ps to go from 0.5 V to 1.3 V against 45.5 ps for the earlier one. The TDC input inverters turned that slope difference into time, and the interval after them grew by 0.3 ps at a 10 ps input, 1.9 ps at 30 ps and 4.5 ps at 120 ps. This bent the TDC transfer near zero.

The flip-flop outputs now feed two separate loads, a buf_2 that drives up or dn and an inv_1 that feeds the reset logic (an or2_1 on the inverted outputs). Both loads switch on every edge. In a 1 ps step transient at tt the interval after the TDC input buffers then matched the interval at the PFD inputs within 0.1 ps at 10, 30, 60 and 120 ps.
