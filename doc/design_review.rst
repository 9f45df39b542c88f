Design review
=============

The plan was read by reviewers who had only the specification, the limits and the plan, and who reported only faults they could show with a worked case. The table keeps each finding, its fix and the test or run that covers it. The status column says whether that test or run exists in this release. A finding whose test is not built yet is listed in ``signoff/pending`` under its key.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 22 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-1
     - Band search with the modulator off centres on NINT x 100 MHz, so at 2.95 GHz (NINT 29, fraction 0.5) the fine range can't reach the target and band search repeats forever.
     - serious
     - The modulator and the DTC run during band search, so fb averages (NINT + NFRAC) x 100 MHz.
     - Model cold start at 28.8, 29.5 and 30.2 at every corner; logic bench case at fraction 0.5.
     - logic bench cold starts at 28.8, 29.5 and 30.2 lock at tt; the model bench's cold start at 28.8, 29.5, 30.2 and both band edges runs at every corner (row cold_start)
   * - DR-2
     - Lock required before calibration never comes when the reset gain word is 35 to 47% off at ss or ff.
     - serious
     - Calibration starts after fine acquisition. Lock is declared on the mean code over 64 cycles, which does not depend on the gain word.
     - Model cold start from the reset word at ss and ff; logic bench case with the gain word 50% off.
     - logic bench cases gain_off_ss and gain_off_ff run here and pass; with the first drawn DTC the reset word was 2.1 times the right one at ss, acquisition at the band edges then ended in ACQFAIL, and the calibration now steps during acquisition (case cold_band_edge_ss_extracted, note on the extracted DTC in the loop)
   * - DR-3
     - The binary band search can end a whole coarse step from the target, and a sum of codes hides the band error.
     - serious
     - Each step restarts the MMD in step with ref_clk and decides on the phase change over 32 cycles. A sixth step keeps the nearer band.
     - Logic bench cases with the target at a band edge; model cold start at band-edge fractions.
     - logic bench case cold_band_edge and the model bench's band-edge cold starts run here
   * - DR-4
     - Band search in the fb domain can't time the MMD sync to the reference, and lock stays set if fb stops.
     - serious
     - Band search, sync, the fb edge count and loss of lock move to the ref_clk domain.
     - Logic bench case with fb stopped.
     - logic bench case fb_stopped runs here and passes; the logic fault (detector left armed) is caught by the relock cases
   * - DR-5
     - Near an integer the residue-to-error correlation collapses, so calibration never converges, and a failed calibration kept a railed word.
     - serious
     - Dither during calibration, restore the last converged word on failure. The second review (case 4) shows the dither itself fails, see below.
     - Model spur row at 29.001, 29.999 and 30.0005; logic bench case where calibration can't succeed.
     - logic bench cases calibration_fails, near_29p001, near_29p999 and near_30p0005 pass; the model spur row runs at 29.001, 29.999 and 30.0005 at every corner (-55.6 dBc or better in the CI run of commit 0f1ae2f); the row misses at ff for another fraction (signoff/pending)
   * - DR-6
     - round(gain x residue) gives a slow sawtooth one DTC step high, -31 dBc at ss (NFRAC 13117). The planned 800 ps full scale at ss was low.
     - serious
     - The gain word keeps 8 fractional bits and the code goes through first-order error feedback. Full scale at ss about 1.05 ns.
     - RTL test of the DTC code path (mean error of the error feedback); dtc bench at ss; model spur sweep including NFRAC 13117.
     - RTL test and dtc bench run here; the model bench's spur sweep includes NFRAC 13117
   * - DR-7
     - The spur budget counted INL and gain error separately and left out peaking, giving -36.5 dBc at 3.02 GHz.
     - serious
     - One joint allocation: INL peak 1.2 ps and gain error 0.4%.
     - dtc bench prints the INL; model spur row with the measured INL.
     - dtc bench and the model spur row with the fitted INL run here; the spur row misses for another cause (signoff/pending)
   * - DR-8
     - In lock the residual is inside one TDC step, so the TDC gain is not 1/step and a large-step bench would not see the real bandwidth.
     - serious
     - The model uses the TDC's measured thresholds, the bandwidth is measured small-signal in lock, the TDC step is about 8 ps at tt.
     - tdc bench (step and mean step at every corner); the loop bench starts 45 ps from lock, more than 4 TDC codes; model bandwidth row.
     - tdc bench, loop bench and model bandwidth row run here; the model measures the TDC gain in lock at about three times the nominal value (model/lock_gain.py), and the logic lowers α and β by LOCKSCALE in lock; the row is met at tt and ss and misses at ff (signoff/pending)
   * - DR-9
     - The DTC code was computed and used within half a reference cycle, too slow at the slow library.
     - serious
     - The next code is computed one fb cycle ahead and only retimed on the falling ref_clk edge. alpha and beta are scaled once after calibration.
     - RTL test (code changes only at the falling ref_clk edge); flow rows flow_setup and flow_hold.
     - RTL test run here; flow open
   * - DR-10
     - The loop bench repeated all block fits and the monitor window would be 6 million ngspice points.
     - moderate
     - The loop bench measures only the gains it needs and starts from preset codes. Long runs go to the event-driven model.
     - The loop bench prints cpu_seconds, and its cost is recorded in the notes on the loop's CPU time.
     - run here; the settle bench runs the settling run at every corner
   * - DR-11
     - With no strobe, a TDC code read at fb plus clock insertion mixes stages of two conversions.
     - moderate
     - The code is registered on done and read at the next fb edge. The latency is in the coefficient script. (done now follows the earlier edge, RW-3.)
     - tdc bench (every conversion one reference period after the last, with late_codes and rearm_errors); RTL test of the capture; loop bench (loop_sign).
     - run here
   * - DR-12
     - Multi-bit words crossing by two-flop synchronizers, and NINT and NFRAC written separately, give transient wrong ratios.
     - moderate
     - Multi-bit words cross by handshake, NINT and NFRAC are committed together on one fb edge.
     - Logic bench retune from 29.99 to 30.01; FINE read in lock is never mixed.
     - logic bench case retune_29p99_30p01 runs here and passes (no unlocked cycle, no mixed FINE read)
   * - DR-13
     - The TDC range is +-128 ps at ff and acquisition saturates it for hundreds of cycles, so a saturation rule active then reruns band search forever.
     - moderate
     - Loss of lock by saturation is armed only after lock. The range is stated per corner.
     - Model cold start at ff with one band of error; tdc bench prints the range.
     - logic bench case saturated_ff runs here and passes; the tdc bench prints the range

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 22 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R2-1
     - NFRAC 0 at ss: a thermometer count of 0 on both sides of zero is a 24 ps dead zone, and the phase wanders across it at a few hundred kHz, about 7 ps rms, while a white-noise budget reports about 1 ps.
     - serious
     - The TDC is decoded as sign x (count + 1/2), so there is no dead zone. Quantization jitter is to be taken from the event-driven run including NFRAC 0.
     - RTL test of the decode (count 0 gives +-1 half step); model jitter at NFRAC 0.
     - decode run here; the model's quantization jitter at NFRAC 0 with the reference jitter off reads 0.52, 0.60 and 0.22 ps at tt, ss and ff (noise budget, estimate), below the worst fraction (29 + 7 or 8 LSB, 0.84 to 1.10 ps)
   * - R2-2
     - After a retune from 28.8 to 30.2, band search ends with saturated codes while the detector is armed, so it restarts forever; during the first acquisition it is never armed and lock never comes.
     - serious
     - Disarm the detector whenever band search starts and arm it at each lock. Restart band search when lock is not reached in a set time.
     - Logic bench retune case; model cold start after a retune.
     - logic bench cases retune_locked and retune_acquiring run here and pass
   * - R2-3
     - Calibrated once, the DTC gain drifts about 3% when the supply falls from 1.80 to 1.75 V, a -30 dBc spur.
     - serious
     - Keep the sign-LMS running slowly in lock, without dither, holding the word while the residue is idle.
     - Model spur case with supply and temperature moved after calibration.
     - logic bench cases drift_29p5 and drift_29p999 run here; drift_29p999 passes and drift_29p5 misses at -1.25% (listed in signoff/pending, note on tracking at exactly one half); the model spur row with the supply moved runs here and misses at ff, -35.74 dBc in the clean-clone CI run of commit 49c599d (signoff/pending)
   * - R2-4
     - At ff with NFRAC 1, accumulator dither either clips the DTC or becomes a real phase error larger than the TDC range, so calibration takes it for gain error.
     - serious
     - Drop the dither. Near an integer, calibrate about 1/16 away within the fine range, scale the word by the ratio of DCO periods and return.
     - Logic bench and model calibration at NFRAC 1 at ff.
     - logic bench near-integer cases run here and pass; the model spurs at 1 to 8 LSB read -45.4 dBc or better at ff in the clean-clone CI run of commit 49c599d, and the spur row misses at ff only after the supply move (signoff/pending)
   * - R2-5
     - A stopped prescaler leaves the last healthy MONCOUNT readable, and STATUS has no done or error bit.
     - moderate
     - Add monitor done and error bits, clear them and MONCOUNT at start, time the handshake out in the ref_clk domain.
     - Logic bench cases monitor_prescaler_stopped and monitor_dco_stopped; tb_monitor in the RTL tests.
     - met: in the logic bench run monitor-logic (event-driven model with the logic) both cases read 3776 in a first run, then MONCOUNT 0 at every cycle of a second run with ERROR set 4121 cycles after its start; tb_monitor shows a count that arrives after the 8-cycle wait is not taken and no partial count carries over from a run whose clock stopped

Review of the first loop
------------------------

The first whole loop was simulated on transistors and its netlists, benches and results were read as at a design review, with one more run of the DCO alone for 400 ns. The plan was revised and read once more, which gave RV-1 to RV-5.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 22 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - FL-1
     - At tt the loop corrected its first error and then drifted to -79 ps while the fine code rose from 143 to 182. The DCO alone at coarse 12 and fine 155 gained 4.6 MHz between 10 and 400 ns, because its tail gate sat behind a 47 kOhm filter and recovered from start-up with a 200 ns time constant.
     - serious
     - The tail gate is the diode node itself with its MIM beside it (about 8 ns), the coarse switch nodes are pulled up through about 3 ns per bit and held down by NMOS switches, and the fine-line drivers are sized per unit as intended (m= on a subcircuit was ignored by the simulator). Every bench and the loop read the DCO after it has settled.
     - dco_settle bench (coarse_ns, fine_ns, powerup_ns) with its rows at every corner, both temperature ends and the crossings; rows lock_typical, loop_ratio, loop_sign and power at tt.
     - settling rows met in CI; the tt loop holds 22 cycles in lock (rows lock_typical, loop_ratio, loop_sign and power met in the loop bench run at tt)
   * - FL-2
     - The buffer stalled at ss and -40 C, and its operating point failed at ff, after which the loop deck took over 2000 s of CPU for 25 ns.
     - serious
     - The tank is AC-coupled through MIMs into an NMOS CML pair whose gates are biased from a divider of kit resistors. The cross-coupled latch is gone, and the clk_div branch has a raised threshold, so clk_div rests low at the operating point and the MMD starts from one state.
     - Row buffer_slow_cold; buf bench at every corner; loop_ratio and loop_sign at ff.
     - buffer_slow_cold and the buf bench met in CI; the whole deck's operating point failed on the PFD and TDC latches, not the buffer (loop notes on the ff operating point), and now converges at ff with the PFD started in reset
   * - FL-3
     - The landed CI took 109 of the 120 minutes after which a run is stopped. Most of the loop's cost was the DTC, PFD, TDC and logic glue evaluated at the DCO's 6.5 ps step.
     - serious
     - KLU in every loop deck, the gain runs as parallel processes, the DCO gain runs reused for the placement, and a placement run without the TDC. The tdc bench brackets each threshold in two passes, and the DCO settling runs have their own bench.
     - CI time and each bench's CPU in the README.
     - run here; the CI time and each bench's CPU are in the README. The ss and ff loop runs take about 32 minutes against 20, and the TDC device count is unchanged
   * - FL-4
     - TDC mismatch sample 3 at tt read 21.33 ps against 20, with the sign boundary past the first threshold. The slow corner with mismatch had never been run.
     - moderate
     - The steering selects are faster (they settle 80 to 117 ps ahead of the earlier data edge), and the sign comes from its own mutex on the delayed edges, so it moves with the delay lines.
     - Row tdc_step_mismatch; five samples at ss recorded outside CI.
     - tt row met; five samples at ss recorded outside CI, sample 3 misses (22.56 ps)
   * - FL-5
     - A band-search decision over 32 cycles right after a coarse change reads the settling drift (4.5 MHz is a third of a band) and can pick the wrong band.
     - serious
     - The DCO settles within 30 ns of a code change (FL-1), and the search window opens after the settling time.
     - Logic bench band-edge cases with the model's measured settling.
     - logic bench band-edge case with the DCO settling fitted from the dco_settle bench runs here and passes
   * - FL-6
     - The loop bench's own measurements had no tests, so a swapped sign or a factor of 2 would pass unseen.
     - moderate
     - Known-answer tests.
     - pytest tests of conversions, ratio_errors, sign_errors, locked_run, the step fits and the placement arithmetic, with known answers, swapped signs, factors of 2 and garbled inputs.
     - run here
   * - RV-1
     - A 400-cycle relock timeout is shorter than fine acquisition from one band at ss, so band search reruns into the same band and a cold start never locks.
     - serious
     - Band search reruns only when acquisition stops making progress, with a 2000-cycle backstop counted from the return to the wanted fraction.
     - Logic bench and model cold start from one band off at ss and at NFRAC 0 with the backstop active.
     - logic bench cases backstop_ss and backstop_ss_nfrac0 run here and pass
   * - RV-2
     - At an integer fraction the residue is constant, so the TDC gain rises 4.5 to 6.8 times at ss and the bandwidth reaches 7 to 11 MHz.
     - serious
     - A high-pass shaped pseudo-random dither of one TDC step peak to peak on the DTC code at every fraction.
     - Row bandwidth at 29.000, 30.000, 1 to 8 LSB and a wideband fraction, with seeded reference jitter.
     - dither built and tested (tb_dither); the bandwidth row at 29.000, 30.000, 1 and 8 LSB and 29.5 runs here with six seeds; in the clean-clone CI run of commit 0fa66f4, on the extracted DTC, it reads 1.88 to 3.28 MHz at tt, 2.68 to 4.20 MHz at ss and 0.74 to 2.86 MHz at ff, so it misses at 29.000 and 30.000 at tt, at 29 + 8 LSB, 30 - 3 LSB and 29.5 at ss, and at 29.5 at ff (signoff/pending)
   * - RV-3
     - Locked at 29.999 at ss, a 5% supply move changes the DTC gain by 3% and in-lock calibration barely moves, because the loop follows the slow residue.
     - serious
     - In lock the calibration correlates the residue with a reconstructed phase error (TDC code plus the phase the loop absorbed).
     - Model spur runs at 29.999, 30.0005 and NFRAC 8 with supply and temperature moved after lock.
     - logic bench case drift_29p999 passes; the model spur runs with the supply moved run here
   * - RV-4
     - Bias filters at a few MHz (time constants of 32 to 53 ns) leave 5.5 to 8 MHz of error 30 ns after a one-band step.
     - serious
     - No slow pole where a code change reaches. The tail bias does not move with the codes, and power-up settling is measured and waited for.
     - dco_settle bench time to 50 kHz after the largest coarse step, a fine step and power-up, at every corner and both temperature ends.
     - rows met in CI at tt, ss, ff, tt at -40 and 125 C and both crossings
   * - RV-5
     - An S-shaped INL of 1.2 ps peak leaves 0.47 ps in phase with the gain error, so the spur is -39.6 dBc although the peak INL meets its target.
     - moderate
     - Budget the INL fundamental left after a gain fit, in phase at most 0.3 ps and in quadrature at most 0.5 ps.
     - dtc bench prints both parts at every corner; spur row with the extracted INL.
     - dtc bench prints both parts at every corner on the extracted DTC (project rows dtc_inl_fundamental_inphase and _quadrature); the spur row uses the INL that the model bench fits to the extracted DTC

Review of the logic, the model and the drawn DTC
------------------------------------------------

The logic, the fitted model, the noise budget and the drawn DTC were read as at a design review, with an event-driven sweep of the TDC thresholds and the dither, and a synthesis of the logic timed by OpenSTA at the slow corner. The plan was revised and read once more, which gave RW-1 to RW-5. The rows below are those that the pipelined logic and the flow bench cover. LM-1, LM-4, LM-5 and RW-1 (the linear loop in lock, the degraded loop, the noise lines and the spur budget) are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 22 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - LM-2
     - The logic misses the fb cycle at the slow corner. Synthesis alone reads a worst fb setup slack of -25.2 ns with -noabc and -39.3 ns without, with 36 ns of logic from the TDC register through the calibration's rebuilt mean, and the flow's setup repair spends 44 minutes on paths it can't close.
     - serious
     - Only the decode and the sign sit between done and the next fb edge, and their result is registered. The filter has a whole cycle, so the latency is two cycles. Long sums are split or accumulated and dumped, slow words are formed by a serial engine, and the DTC product is formed a cycle ahead.
     - Rows flow_setup and flow_hold at both corners with the 5% derate, and flow_routing, from the flow bench.
     - synthesis timed by OpenSTA reads +0.51 ns for the fb group at ss (note on the logic's setup timing at the slow corner); the routed logic reads +0.252 and +0.213 ns of setup slack and +0.480 and +0.197 ns of hold slack at slow and fast, with zero router and antenna violations (``signoff sim signoff/eurilo.toml flow`` on commit f8cf4ed; the flow bench runs in CI)
   * - LM-3
     - One cycle of latency in the calibration and the monitors failed the logic bench cases backstop_ss, drift_29p5 and gain_far_ss.
     - serious
     - The calibration's residue flags are delayed to match the registered conversion, its means are dumped every 128 cycles, and its fast decision compares the error with its running mean.
     - Logic bench, those three cases with their limits unchanged, on the pipelined logic.
     - logic bench runs here with 0 failures: backstop_ss 476 saturated codes (at least 100), gain_far_ss -0.22%, drift_29p5 +0.01% (limit 1%)
   * - RW-2
     - Two cycles of latency and the hold of the fine code take the s-domain design to 2.70 MHz, 61 degrees and 1.6 dB of peaking.
     - serious
     - alpha and beta are scaled together until the z-domain loop with its latency and hold reads 2.0 MHz (scale 0.767, 60.8 degrees, 1.9 dB).
     - Known-answer test of the scale in the coefficient script; row bandwidth.
     - test runs here; reset words ALPHA 443 and BETA 179; the bandwidth row is listed in signoff/pending
   * - RW-3
     - done comes after the later edge, so in acquisition at ss it lands about 2.7 ns before the next fb edge. A missing done with a subtracted dither gives an error of several steps.
     - moderate
     - done follows the earlier edge by a fixed delay. A cycle with no done, two done toggles or a thermometer bubble counts as empty, feeds zero to the filter and skips every update.
     - tdc bench case at +-5 ns (done_after_earlier_ps); logic bench case dropped_done_ss, one conversion in 100 without done in lock.
     - runs here: done 2243, 2935 and 1783 ps after the earlier edge at tt, ss and ff (tdc bench, signoff sim); dropped_done_ss holds lock with the word -0.22% off
   * - RW-4
     - fb was constrained at 10 ns, but a ratio of 28 at 28.999 runs 9.655 ns.
     - moderate
     - fb is constrained at 9.6 ns with the derate on top. The retime of the DTC code onto the falling reference edge is bounded by half a reference period.
     - Rows flow_setup and flow_hold.
     - runs here; routed setup slack +0.252 ns at slow and +0.213 ns at fast (``signoff sim signoff/eurilo.toml flow`` on commit f8cf4ed)
   * - RW-5
     - Closing timing alone does not fit the flow into CI. Its detailed route took 82 minutes of CPU from 7,388 violations.
     - moderate
     - Fewer paths to repair, cell padding and less of met1 in global routing, and 4 threads.
     - The flow bench's CPU and wall time, in the README and the flow description.
     - 24.6 minutes of wall time and 63.4 minutes of CPU on 4 threads beside other runs (``signoff sim`` on commit f8cf4ed); the flow bench prints its own cpu_seconds and wall_seconds in CI

Faults found on the released design
-----------------------------------

Runs of the released design at crossings that its benches had not covered, and a reading of its documents against its logic, gave the rows below.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 22 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - MD-1
     - At ff and 1.89 V, from 27 C up, cell 1's first stage shared charge onto x3 while ck1 was high, and 9 to 12 of 18 periods were counted wrong.
     - serious
     - The clocked PMOS sits next to the output in every TSPC first stage.
     - Rows mmd_ratios_fast_hot_high_supply and mmd_ratios_fast_warm_high_supply.
     - runs here
   * - DC-1
     - At ff, 125 C and 1.89 V the top band ended at 3.016 GHz, because the NMOS fixed capacitance rises with the tank's common mode.
     - serious
     - Fewer fixed NMOS fingers (206 a side), with a larger coarse unit plate to hold the lowest band (3.044 GHz there).
     - Rows dco_high_fast_hot_high_supply, dco_low_fast_hot_high_supply, dco_overlap_fast_hot_high_supply.
     - passes here
   * - BS-1
     - At ff, 125 C and 1.89 V, bands 0 and 1 both read saturated drifts at 30.1, and the sixth step kept band 1.
     - serious
     - Same-sign drifts keep the band measured last.
     - Logic bench case cold_30p1_ff_hot.
     - passes here
   * - CS-1
     - Band search can keep a band whose top lies less than 6.25 MHz above the target. Calibration near an integer then rails the fine code at 0, and the search repeats.
     - serious
     - The first rail stall after a search steps one band towards the rail.
     - Logic bench case cold_29p00002_ss_rail, RTL checks rail_hop_*.
     - passes here
   * - RS-1
     - ALPHAUSED and BETAUSED left reset at 577 and 234 against 443 and 179 in the register tables.
     - minor
     - Both reset constants of eurilo_logic hold 443 and 179.
     - The reset test compares every address with the datasheet's reset column.
     - passes here
   * - DC-2
     - With passives against transistors, the top band ended at 3.011 GHz and the bottom at 2.880 GHz, because MIM fixed capacitance follows the capacitor corner.
     - serious
     - All-NMOS fixed capacitance, 4.8 µm coarse unit.
     - Rows of signoff/eurilo_crossings.toml.
     - passes here
   * - BW-1
     - At ff, 29.5 read 0.74 MHz: the proportional step, under one fine code, vanished in the rounding with the target on a code.
     - serious
     - Not fixed; three attempts failed.
     - Row bandwidth_fast.
     - listed
