# Band search decisions

## Start phase hides the drift

Band search decides on the phase drift over 32 reference cycles after each MMD restart. One band is about 43 ps of drift a cycle, so 1.3 ns over the window, while the TDC reads only ±128 ps. A plain sign of the phase at the end of the window is biased by the phase at the start. In the closed-loop testbench the first fb edge after the restart came 0.3 to 0.9 ns before the DTC edge, which biases every decision by about a third of a band.

The fb domain now tracks the phase during each step. It adds a shift to the modulator's accumulator every cycle against the TDC code, so the fb edge follows the DTC edge, and the drift is the sum of those shifts over the window plus the change of the TDC code between its ends. A Python model of this tracker with a three-cycle loop delay measured drifts of ±6 to ±48 ps a cycle within about 6 ps over start phases from −1.5 to +9.8 ns at the three TDC steps.

## PFD pairs fb with the previous reference edge

The first run with the tracker picked bands far off. While ``sync`` holds the MMD, reference edges keep arriving and the PFD's UP output stays set. The first fb edge after the release clears it, and because that edge comes just before the next DTC edge, every later fb edge pairs with the reference edge before it. The TDC then reads about +9.4 ns instead of −0.6 ns, and a tracker slewing 1/4 of a DCO period a cycle spent the whole window pulling in (measured drifts of the wrong sign at coarse 8).

The tracker now starts at one DCO period a cycle and halves its slew at each sign change of the saturated error, down to 1/8 of a period, and the pull-in before the window is 56 cycles. The slew was first also halved by saturated codes left over from the previous step, so the tracker now runs only from the release to the end of the window (level ``track``) and starts afresh each step. After both changes the testbench picked the nearest band at every fraction tried.

## Tie in the sixth step

The sixth step keeps the band with the smaller drift. With the target above the highest band both candidates read the saturated drift, and the tie kept the band the fifth step measured (coarse 1) instead of the search result (coarse 0). A tie now keeps the binary search's own result. tb_sequencer checks both ends of the range.
