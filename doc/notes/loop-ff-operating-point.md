# Operating point of the whole loop deck at ff

In the CI run on commit 383c1a6 the placement run at ff, which is now the whole loop deck with the TDC, failed its operating point. ngspice reported a singular matrix at the buffer node xbuf.an, dynamic gmin, true gmin and source stepping all failed, and it fell back to a transient operating point. The run had used more than 37 minutes of CPU before reaching its first reference edge, against about 11 minutes for the same run at tt and ss.

## Cause

The whole deck holds latches that nothing sets before time zero. ref_clk and fb are static at the operating point, so the two flip-flops of the PFD keep whatever state the solver gives them, and so do the sign latch and the 16 arbiters of the TDC, which have no reset. Each of them has a metastable solution beside its two stable ones, and Newton converges to that one as readily as to the others.

At tt and ss the deck converges with plain Newton or dynamic gmin stepping. At ff dynamic gmin stepping fails, as it does in the buffer bench and the DCO gain runs, because the MMD's dynamic nodes float while clk_div rests low and their solution folds near a diagonal gmin of 1.23 pS. ngspice then steps the device gmin down from 1 mS (true gmin stepping). Along that path the DTC output and fb sat high, the PFD and the TDC sat on their metastable branch, and the branch ended at 22.9 µS, below which no step converged. The table gives the solutions just above that point.

| Device gmin | dtc_out | fb | ref_q, fb_q | up, dn | TDC sign |
|---|---|---|---|---|---|
| 26 µS | 1.82 V | 1.85 V | 0.43 V | 0.06 V | 0.98 V |
| 22.9 µS | 1.83 V | 1.86 V | 0.84 V | 0.78 V | 0.97 V |

Source stepping then failed at 42% of the supplies, and the transient operating point, which simulates the whole deck with the DCO oscillating, did not finish within the bench's time limit.

The warning that names xbuf.an comes from the first step of source stepping, where every supply is at zero and KLU finds the matrix of rank 4764 for about 6200 equations. It names the first zero pivot that it meets, so it points at the buffer although the buffer takes no part. With the buffer cut after its CML pair the same failure named xbuf.gbot instead, the buffer's nodes had the same values in every solution (an at 0.923 V), and with the fix below and gmin stepping switched off the warning still appears and source stepping then completes.

The cause was narrowed down on copies of the ff placement deck, each run with `ngspice -b` on one thread, with the start-up file that signoff writes, for the operating point and 4 ps of transient. In most copies the logic outputs were held at their reset levels by DC sources in place of d_cosim, which fails in the same way.

| Copy of the ff deck | Operating point |
|---|---|
| As built, with d_cosim | Fails |
| Logic held by sources | Fails |
| Logic held, without the .ic kick on ta and tb | Fails |
| Logic held, MMD sync tied high | Gmin stepping fails, source stepping completes |
| Logic held, TDC removed | True gmin stepping |
| Logic held, PFD replaced by 0 V on up and dn | True gmin stepping |
| Logic held, buffer cut after the CML pair, clk_div held low | Fails |
| Logic held, clk_div cut from the buffer and held low | Fails |
| Logic held, fb cut from the PFD | Fails |
| Logic held, nodesets from a converged solution on the buffer, MMD or TDC | Fails |
| Logic held, nodesets of 0 V on the PFD flip-flop outputs | Fails |
| Logic held, Sparse in place of KLU | True gmin stepping |
| Logic held, itl1=1000 and itl2=500 | Source stepping |

Neither of the last two is a fix. The run with Sparse ended with all 17 TDC latches at 0.85 V, and the run with raised limits still failed both gmin steppings.

Note that every d_cosim output is at its power-up zero at the operating point, because the shim reports outputs only once it has been stepped. sync is therefore low at the operating point even with the wrapper that holds it high until the first reference edge, and it rises within the first nanosecond.

## Fix

Every loop bench deck that holds the TDC now starts with the PFD in reset and the TDC latches cleared. The deck sets `.ic v(xpfd.reset_b)=0` and 0 V on sign and q0 to q15. These initial conditions hold only while the operating point is solved, as the kick on ta and tb does, so nothing is added to the circuit. After time zero reset_b rises in 43 ps through the PFD's own delay cell, up and dn stay at 0 V, and the TDC outputs stay low until the first conversion. The DCO gain runs, which have no TDC, are unchanged.

Holding up and dn at 0 V alone also gave an operating point, but left all 17 TDC latches at 0.85 V. The buffer is unchanged.

## Results

The decks were built by the loop bench's own `loop_body` with the fix, with coarse 15 and fine 87 at ff, 12 and 128 at tt, 9 and 128 at ss, and run outside signoff with `ngspice -b`, one thread and the signoff start-up file. CPU is for the operating point and 1 ns of transient.

| Corner | Without the fix | With the fix | CPU with the fix |
|---|---|---|---|
| ff | Fails, transient operating point | Dynamic gmin fails, true gmin completes | 55 s |
| ff, MMD sync tied high | Fails (run without the start-up file) | Dynamic gmin fails, true gmin completes | 35 s |
| tt | Dynamic gmin stepping | Dynamic gmin stepping | 16 s |
| ss | Plain Newton | Dynamic gmin stepping | 20 s |

A 5 ns transient of the ff deck with the fix took 34 s of CPU for the operating point and 33.8 s for the transient (821 time points), so 6.8 s of CPU a simulated nanosecond. clk_div ran at 2.95 GHz from the first nanosecond. That is close to the 5.7 to 6.1 s a nanosecond of the whole deck at tt with KLU.

Dynamic gmin stepping still fails at ff because of the MMD's floating nodes, so the operating point there takes about 34 s of CPU. The MMD is restarted by sync on the first reference edge, so its state at the operating point does not set the fb phase.

The loop bench itself has not been rerun at any corner with the fix. Its time limit is 45 minutes, so a run that falls back to the transient operating point stops there and does not set the length of CI.
