# DTC delay after a large code jump

At ss the delay at code 0 right after code 127 is 0.94 ps shorter than at code 0 with no change before it (history_ps). At tt and ff the difference is below 0.03 ps.

A static run at ss with ideal code sources that switch before in falls showed no difference. With the codes driven through sky130_fd_sc_hd__buf_2, as in the bench, the first code-0 edge after 64 cycles at code 127 was 0.67 ps early and the following edges were back to normal. The buffered code arrives after the ramp has started to rise, and after code 127 at ss the ramp has not yet settled at vss when the low phase begins. A tie that closes that late leaves the plate slightly short of ramp for one cycle.

The effect grows with the ramp pfet, which recharges faster. With an 8 µm pfet history_ps at ss was -0.02 ps, but the INL was 8.9 ps (dtc-recharge.md). Without the fixed load it was -1.7 ps at tt.

A jump from code 40 to code 0 at ss, the largest jump in the range used there, gave 0.04 ps. The effect was not removed.
