# PFD and TDC bench

The tdc bench (benches/tdc.sp) measures eurilo_pfd and eurilo_tdc together, as the loop uses them. Two bench sources with 50 ps edges drive ref and fb through kit inv_1 cells. The PFD outputs feed the TDC, and every TDC output carries the load of one logic register (5 fF on each q and on sign, 51 fF on done). The PFD and the TDC run from their own supply source, so power_mw is their power alone at 100 MHz.

You run it at one corner with `signoff sim signoff/eurilo.toml tdc --corner tt --samples 0`. Each run prints its progress as it decodes and ends with the figures below.

## Sweep

The reference stays at 100 MHz. The control block places one feedback edge in every 10 ns cycle, so every cycle holds one conversion. The interval is taken at the PFD inputs as the fb crossing minus the ref crossing at vdd/2, so it is positive when the feedback is late and up rises first.

The sweep is set in expected steps E, which the bench takes from the corner supply (8.0 ps at 1.8 V, 10.8 ps at 1.71 V, 7.1 ps at 1.89 V). It runs in two transients, each of which starts with one warm-up conversion that is not used. The first runs 42 points one E apart from -20.5 E to +20.5 E. This grid reaches past the 16th threshold even when a mismatch sample moves the PFD zero by 28 ps, and it steps over zero. The second adds, for every transition that the first pass has bracketed, one point at the middle of its bracket. The bench aims those points through a straight-line fit of the measured intervals against the planned ones in the first pass, because the drivers and the PFD inputs shift the interval by a picosecond or so. Both passes together take 77 conversions. A wrong E only changes the resolution and the range of the sweep, and the figures show it.

Each conversion is decoded twice. The first sample is taken 100 ps before done rises, as a register clocked by done would take it. The second is taken 2 ns after done.

## Figures

Each conversion is decoded as the logic decodes it, sign × (count + ½), which rises with the interval in 33 levels from -16.5 to +16.5. The bench brackets each of the 32 transitions between levels and the sign transition by the nearest conversions on either side, and takes the middle of the bracket. The code widths are the distances between neighbouring transitions, so the PFD offset and the sign boundary are handled like any other threshold.

| Figure | Meaning |
|---|---|
| step_ps | Widest of the 32 codes between the ±16.5 transitions |
| step_mean_ps | Distance between the two outermost transitions over 32 |
| step_min_ps | Narrowest of the 32 codes |
| offset_ps | Code-1 threshold for a late feedback minus the one for an early feedback |
| range_ps | The smaller of the two outermost transitions, from zero |
| done_delay_ps | Largest time from the later of ref and fb to done |
| sign_errors | Conversions beyond one mean step whose sign is wrong |
| late_codes | Conversions whose code or sign changed between the two samples |
| rearm_errors | Conversions after which done or the end of the start line was still high 0.5 ns before the next reference edge |
| power_mw | Mean power of the PFD and TDC over both passes |

Note that a transition is only known to within half its bracket, which is E/4 at most after the second pass (2 ps at tt, 2.7 ps at ss). A code width can therefore be off by up to E/2 and is usually off by much less. step_mean_ps and range_ps carry the error of one transition only. A bracket left wider than two steps (a transition outside the grid) is printed as a warning and makes step_ps fail.

## Results

The runs below come from the schematic, with `signoff sim signoff/eurilo.toml tdc --corner tt --samples 5 -j 1`, `--corner ss --samples 5 -j 1` and `--corner ff --samples 0 -j 1`, on a machine shared with other simulations.

| Figure | tt | ss | ff |
|---|---|---|---|
| step_ps | 12.22 | 16.95 | 10.81 |
| step_mean_ps | 7.61 | 10.28 | 6.77 |
| step_min_ps | 3.95 | 0 | 3.5 |
| offset_ps | 0 | 0.1 | 0.05 |
| range_ps | 121.8 | 164.5 | 108.3 |
| done_delay_ps | 2226 | 2887 | 1710 |
| sign_errors | 0 | 0 | 0 |
| late_codes | 0 | 0 | 0 |
| rearm_errors | 0 | 0 | 0 |
| power_mw | 0.454 | 0.426 | 0.486 |

Over five mismatch samples step_ps reads 11.93 to 15.73 ps at tt and 16.87 to 22.56 ps at ss. The samples and the open points about them are in tdc-mismatch-fix.md. A step_min_ps of 0 means a code narrower than its bracket, whose width then shows in a neighbour.

## CPU time

A run takes about 75 conversions and 9 to 10 minutes of CPU, within the 12 minutes that the plan allows this bench. A conversion costs about 550 time points at the charge tolerance that the tap nodes need (see tdc-simulation-cost.md). If you need quarter-step brackets for a diagnosis, set passes to 3 and capacity to grid_points + 66, which adds about 34 conversions.
