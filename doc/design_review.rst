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
     - open (band search and model not built)
   * - DR-2
     - Lock required before calibration never comes when the reset gain word is 35 to 47% off at ss or ff.
     - serious
     - Calibration starts after fine acquisition. Lock is declared on the mean code over 64 cycles, which does not depend on the gain word.
     - Model cold start from the reset word at ss and ff; logic bench case with the gain word 50% off.
     - open (logic not built)
   * - DR-3
     - The binary band search can end a whole coarse step from the target, and a sum of codes hides the band error.
     - serious
     - Each step restarts the MMD in step with ref_clk and decides on the phase change over 32 cycles. A sixth step keeps the nearer band.
     - Logic bench cases with the target at a band edge; model cold start at band-edge fractions.
     - open (logic not built). The MMD's sync input restarts the divider (mmd bench).
   * - DR-4
     - Band search in the fb domain can't time the MMD sync to the reference, and lock stays set if fb stops.
     - serious
     - Band search, sync, the fb edge count and loss of lock move to the ref_clk domain.
     - Logic bench case with fb stopped.
     - open (logic not built)
   * - DR-5
     - Near an integer the residue-to-error correlation collapses, so calibration never converges, and a failed calibration kept a railed word.
     - serious
     - Dither during calibration, restore the last converged word on failure. The second review (case 4) shows the dither itself fails, see below.
     - Model spur row at 29.001, 29.999 and 30.0005; logic bench case where calibration can't succeed.
     - open (calibration not built)
   * - DR-6
     - round(gain x residue) gives a slow sawtooth one DTC step high, -31 dBc at ss (NFRAC 13117). The planned 800 ps full scale at ss was low.
     - serious
     - The gain word keeps 8 fractional bits and the code goes through first-order error feedback. Full scale at ss about 1.05 ns.
     - RTL test of the DTC code path (mean error of the error feedback); dtc bench at ss; model spur sweep including NFRAC 13117.
     - RTL test and dtc bench run here; spur sweep open (model not built)
   * - DR-7
     - The spur budget counted INL and gain error separately and left out peaking, giving -36.5 dBc at 3.02 GHz.
     - serious
     - One joint allocation: INL peak 1.2 ps and gain error 0.4%.
     - dtc bench prints the INL; model spur row with the measured INL.
     - dtc bench run here; spur row open
   * - DR-8
     - In lock the residual is inside one TDC step, so the TDC gain is not 1/step and a large-step bench would not see the real bandwidth.
     - serious
     - The model uses the TDC's measured thresholds, the bandwidth is measured small-signal in lock, the TDC step is about 8 ps at tt.
     - tdc bench (step and mean step at every corner); the loop bench starts 45 ps from lock, more than 4 TDC codes; model bandwidth row.
     - tdc bench and loop bench run here; bandwidth row open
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
     - run here; the settling runs at ss and ff wait for the settle bench
   * - DR-11
     - With no strobe, a TDC code read at fb plus clock insertion mixes stages of two conversions.
     - moderate
     - The TDC raises done after its last stop tap, the code is registered on done and read at the next fb edge. The latency is in the coefficient script.
     - tdc bench (every conversion one reference period after the last, with late_codes and rearm_errors); RTL test of the capture; loop bench (loop_sign).
     - run here
   * - DR-12
     - Multi-bit words crossing by two-flop synchronizers, and NINT and NFRAC written separately, give transient wrong ratios.
     - moderate
     - Multi-bit words cross by handshake, NINT and NFRAC are committed together on one fb edge.
     - Logic bench retune from 29.99 to 30.01; FINE read in lock is never mixed.
     - open (register block not built). The loop RTL keeps every word in the fb domain.
   * - DR-13
     - The TDC range is +-128 ps at ff and acquisition saturates it for hundreds of cycles, so a saturation rule active then reruns band search forever.
     - moderate
     - Loss of lock by saturation is armed only after lock. The range is stated per corner.
     - Model cold start at ff with one band of error; tdc bench prints the range.
     - tdc bench run here; cold start open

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
     - decode run here; jitter at NFRAC 0 open (model not built)
   * - R2-2
     - After a retune from 28.8 to 30.2, band search ends with saturated codes while the detector is armed, so it restarts forever; during the first acquisition it is never armed and lock never comes.
     - serious
     - Disarm the detector whenever band search starts and arm it at each lock. Restart band search when lock is not reached in a set time.
     - Logic bench retune case; model cold start after a retune.
     - open (logic not built)
   * - R2-3
     - Calibrated once, the DTC gain drifts about 3% when the supply falls from 1.80 to 1.75 V, a -30 dBc spur.
     - serious
     - Keep the sign-LMS running slowly in lock, without dither, holding the word while the residue is idle.
     - Model spur case with supply and temperature moved after calibration.
     - open (calibration not built)
   * - R2-4
     - At ff with NFRAC 1, accumulator dither either clips the DTC or becomes a real phase error larger than the TDC range, so calibration takes it for gain error.
     - serious
     - Drop the dither. Near an integer, calibrate about 1/16 away within the fine range, scale the word by the ratio of DCO periods and return.
     - Logic bench and model calibration at NFRAC 1 at ff.
     - open (calibration not built)
   * - R2-5
     - A stopped prescaler leaves the last healthy MONCOUNT readable, and STATUS has no done or error bit.
     - moderate
     - Add monitor done and error bits, clear them and MONCOUNT at start, time the handshake out in the ref_clk domain.
     - Logic bench case with the prescaler clock stopped.
     - open (monitor not built)
