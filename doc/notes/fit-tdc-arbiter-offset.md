# TDC thresholds from a few conversions

The block fit places the 16 TDC thresholds from nine conversions, against 77 in the tdc bench. For every conversion it saves the arrival of both lines at each tap, so each tap's margin (stop arrival minus start arrival) is known as a function of the interval. A tap's threshold is the interval at which its margin, interpolated between the conversions on either side, equals the offset of the tap arbiter.

## Offset from the decisions alone

The first version took the arbiter offset from the decisions only, as the midpoint between the largest margin that decided for the stop line and the smallest that decided for the start line. A reference run of 47 conversions 3 ps apart at tt put the offset between 1.01 and 1.58 ps, common to all taps. With nine conversions the bracket was -0.01 to 1.84 ps at tt and 1.12 to 6.06 ps at ss. A Monte Carlo of the conversion grid over plausible thresholds gave a bracket wider than 2.5 ps in about a quarter of the cases for eight conversions and in 4% for twelve, so more conversions alone would not have made it safe.

## Fix

An arbiter takes longest to resolve when its two inputs arrive at its offset. The fit saves both grant nodes of every arbiter, measures how long they take to come apart after the later input, and fits the resolution time a + b q - τ ln|m - offset| to the taps within 8 ps of the middle of the bracket, keeping the offset inside the bracket. On the first nine-conversion run at tt this gave 1.25 ps (τ 28 ps), inside the reference bracket. The conversion grid was later widened to reach past the last threshold at ff. With it the decisions bracket the offset only to 0.33 to 4.12 ps at tt, 0.59 to 6.13 ps at ss and 0.38 to 3.68 ps at ff, and the fit gives 1.40, 1.65 and 1.12 ps. At tt the 16 thresholds come within 1.3 ps (0.64 ps rms) of those of the 47-conversion run.

Note that the grant nodes (xtdc.xarbiterK.start_grant_b and stop_grant_b) and the line taps (xtdc.startK and xtdc.stopK) are read by name, so a change to the TDC's inner node names stops the fit with an error that names the missing signal.
