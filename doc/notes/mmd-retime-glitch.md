# MMD retime output dipped at every clk edge

The first retime flip-flop gave an active-low pulse, so its TSPC output rested high. At tt and 3.5 GHz that output dipped to 0.74 V at every clk edge, and fb showed extra edges (periods of 3 and 14 clk periods for ratio 17). A TSPC output that holds a one is pulled down by stage 3 at the clk edge until stage 2 has discharged, and stage 2 was the weaker of the two.

The stage-2 devices of every TSPC flip-flop are now 1.3 to 2.4 times as wide as those of stage 3, which brings the dip down to 0.5 to 0.6 V. The retime flip-flops were also turned round so that they rest low and pulse high for one clk period, and fb is the OR of the two. A flip-flop that rests low has no such dip.
