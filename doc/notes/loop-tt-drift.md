# Typical loop does not lock

The first whole transistor run at tt (35 cycles from a 45 ps error, ratio 29.37, coarse 12, fine preset 155) corrected the first error with the right sign and crossed zero after nine cycles. The error then ran away the other way, to -79 ps, while the fine code climbed from 143 to 182. Every proportional correction had the right sign (0 wrong of 28) and every divider period matched its command (0 of 34), so the logic and the divider behave as intended.

A fine code 27 above the preset should slow the DCO by about 3 MHz, yet the feedback drifted early by 5 to 8 ps a cycle at the end, so the DCO ran about 2 MHz fast. The open-loop placement runs had drifted by only -2 to -4 ps a cycle. The DCO in the loop therefore speeds up over the first few hundred nanoseconds, faster than the integrator (beta 0.054) can follow. The cause is not found yet. The first suspects are the slow settling of the DCO tail bias from the operating point and the coarse-bank switch nodes. A longer run, a DCO-alone run with the codes held for 400 ns and a run with the bias settled before the loop starts will tell them apart.
