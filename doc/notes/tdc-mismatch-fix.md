# Sign boundary of the TDC under mismatch

Mismatch sample 3 of the tdc bench at tt read a largest code width of 21.33 ps against the limit of 20 ps, and its narrowest code was negative. The sign output therefore flipped more than one threshold away from the zero of the delay lines. The earlier notes blamed the sign mutex, which sat on the sharp taps ahead of the per-input delay chains. A copy of the bench deck with the same netlist and seed, run at nine intervals from -20 to +20 ps, showed that this was not the main cause.

## Cause

In that sample the interval at the ends of the two delay chains (up_late, dn_late) was within 1.5 ps of the interval at the sharp taps, so the chains themselves matched well. The error came after them, in the steering gates. The select of the earlier input (dn_first in that sample) crossed vdd/2 only 5 to 13 ps before the earlier data edge reached its gate, so that edge went through a gate that was still turning on. The interval at the line inputs came out 3.4 ps short at 8 ps and 9.8 ps short at 36 ps. The nominal design at tt showed the same thing with a 9 ps select margin, and its interval at the line inputs was 47.8 ps for 60.3 ps at the PFD.

The margin had been 60 ps when the select settling was last measured (tdc-steering-margin.md). The delay chains were then made three times wider for matching, and their first inverter, driving a load three times smaller than before, became fast enough to use up most of that margin. The select inverters were minimum devices (0.42/0.84 µm) driving both steering gates, about 10 fF. Because the edge waits on the select, the mismatch of those two small inverters and of the steering mutex went straight into the line zero, with a gain close to one, while the sign stayed with the mutex.

## Fix

Three changes in circuits/eurilo_tdc.spice address this:

- The select inverters are 1/2 µm, so a select settles well ahead of the data edge.
- Each delay chain is four inverters after the main buffer, the first two of them 0.3 µm long. This adds delay with four fewer devices per input, and the last two short inverters keep the edges into the steering gates sharp.
- The sign comes from its own mutex and latch on up_late and dn_late. The steering mutex on the sharp taps now only drives the selects. The sign boundary then moves with the delay chains, as the line zero does.

With the steering now accurate, the step seen at the PFD is the line step itself, so the start stage was resized from 0.69 to 0.67 of the stop stage to keep about 8 ps. The first-threshold trim was left at minimum devices.

## Results

Single conversions in a copy of the bench deck (schematic, no mismatch, with the trim 0.7 µm wide) gave the following at ±14 ps and ±120 ps:

| Figure | tt | ss | ff |
|---|---|---|---|
| Select ahead of the earlier data edge (ps) | 100 | 117 | 80 |
| Line step from the tap-15 arrivals (ps) | 7.9 | 10.7 | 7.0 |

From 8 ps to 120 ps the interval at the line inputs stayed within 1.5 ps of the interval at the late taps at tt, with a slope of 0.98.

The tdc bench figures below come from the schematic, with `signoff sim signoff/eurilo.toml tdc --corner tt --samples 5 -j 1`, `--corner ff --samples 0 -j 1` and `--corner ss --samples 5 -j 1` (run folders under /tmp/tdc_runs/f_*). The bench now brackets each transition to half a step (tdc-bench.md).

| Figure | tt | ss | ff |
|---|---|---|---|
| step_ps | 12.22 | 16.95 | 10.81 |
| step_mean_ps | 7.61 | 10.28 | 6.77 |
| step_min_ps | 3.95 | 0 | 3.5 |
| offset_ps | 0 | 0.1 | 0.05 |
| range_ps | 121.8 | 164.5 | 108.3 |
| done_delay_ps | 2226 | 2887 | 1710 |
| sign_errors, late_codes, rearm_errors | 0 | 0 | 0 |
| power_mw | 0.454 | 0.426 | 0.486 |

| Sample at tt | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| step_ps | 15.73 | 11.93 | 15.70 | 12.55 | 12.25 |
| step_mean_ps | 7.25 | 7.50 | 7.63 | 7.64 | 7.87 |
| step_min_ps | 0 | 4.0 | 3.8 | 0 | 0 |
| offset_ps | 12.95 | 7.1 | -12.05 | -13.6 | 4.8 |

The five samples at ss were run once, outside CI:

| Sample at ss | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| step_ps | 17.15 | 17.15 | 22.56 | 17.75 | 16.87 |
| step_mean_ps | 9.64 | 9.82 | 10.13 | 10.12 | 10.31 |
| step_min_ps | 4.9 | 5.05 | 5.05 | 5.0 | 0 |
| offset_ps | 17.9 | 8.95 | -22.25 | -24.95 | 7.3 |

No run had a late code or a rearm error. Sample 4 at ss counted one sign error. Its offset puts the line zero 12.5 ps from the zero at the PFD inputs, more than one mean step, and sign_errors takes its zero at the PFD inputs. Each run took 7.4 to 9.6 minutes of CPU.

In sample 1 at tt, single conversions from -11 to +28 ps put the sign boundary 1.5 ps from the middle of the two code-1 thresholds, so the sign now follows the line zero. Its widest code is code 1 on both sides (about 12 and 14 ps), because the tap-0 arbiter decides about 3 ps early there and the tap-1 arbiter about 2 ps late. That is the ordinary tap-to-tap mismatch of the arbiters and line stages.

## Open points

The first threshold now sits at about 0.6 of a step from the sign boundary (3.1 and 6.0 ps in sample 1 at tt), because the steering no longer shortens the interval and the trim was sized with it. The start-line input also carries less gate load than the stop-line input (4.1 against 4.8 µm). The two code-0 halves are therefore the narrowest codes, and a code narrower than the bench's bracket reads as zero width (step_min_ps 0), with its width moved into a neighbour. A wider trim would move the first threshold back out toward one step. Its width has not been worked out, and it was not changed here because every bench run above would have had to be repeated.

Sample 3 at ss misses the limit with 22.56 ps. Its widest bracket was 6.4 ps, so that width may be overstated by up to about 6 ps, and the run does not show which code it is. A short run of the same deck, same seed, with a six-point grid from -27 to +27 ps put the zero of its decoded level near +45 ps, while the offset_ps of the full run (-22.25 ps) puts it near -11 ps. Single conversions in a copy of the deck agreed with the short run. The cause of this disagreement has not been found. Until it is, the mismatch figures at ss, and the sample figures at tt, should be read with it in mind.
