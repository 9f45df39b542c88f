# Behavioural loop in ngspice

`benches/loop_behav.sp` closes the Eurilo loop in plain ngspice with no PDK models. The loop logic is the RTL of `rtl/` through `d_cosim`. The DCO is a Verilog-A model built with OpenVAF. The reference clock, DTC, PFD, TDC and MMD are behavioural SystemVerilog in `model/behav/`, run as a second `d_cosim` model. The deck runs two copies of the loop side by side for 2.5 µs, one with the DTC cancellation on and one with the gain word forced to 0.

You run it with `make behav-loop` from the repository root. The target builds the models if needed, writes the whole log to `build/behav-loop/loop_behav.log` and prints the figures at the end.

## Models

| Block | Model | Figures used |
|---|---|---|
| DCO | `model/va/eurilo_dco_behav.va`, phase integrator, output tanh(3 sin 2πφ) | 3.1932 GHz at code 0, 14 MHz a coarse code, 150 kHz a fine code |
| Reference | `eurilo_blocks_behav`, digital clock | 10 ns period, first edge at 8.8 ns |
| DTC | `eurilo_dtc_behav` | 150 ps offset, 5.0 ps a step, parabolic INL of 1.0 ps peak at mid-code |
| PFD | `eurilo_pfd_behav` | 150 ps reset path |
| TDC | `eurilo_tdc_behav` | 8 ps step, 16 levels and sign, done 700 ps after the later edge |
| MMD | `eurilo_mmd_behav` | ratio read 8 DCO edges into the period, fb 60 ps after its DCO edge |

The DCO reads every code input as a fraction of 1.8 V, so a bit moves the frequency smoothly over the 10 ps edge of its bridge. Its only connection to the digital side is one `adc_bridge` at 0.9 V with a 2 ps delay. Each SystemVerilog model takes its figures as plusargs (`+dtc_lsb=`, `+tdc_step=`, `+ref_start=` and so on, in ps), so a corner fit can be passed in without a rebuild.

## Time step

The DCO model sets the time step itself with `$bound_step`. It allows at most 1/50 of a cycle, and it halves the step towards each predicted output crossing down to 0.25 ps. The bridge then times every DCO edge to within 0.25 ps, far inside the 8 ps TDC step, at about 100 points a cycle (see loop-behav-time-step.md).

## Operating point

| Setting | Value |
|---|---|
| NINT, NFRAC | 29, 24248 (29.37, 2.937 GHz) |
| DTCGAIN | 17433, 68.10 steps of 5.0 ps in 340.48 ps |
| ALPHA, BETA | 408, 165 |
| Presets | coarse 17, fine 128 (2.9360 GHz, 1.0 MHz below the target) |

The first conversion under loop control (cycle 3) reads −19 half steps, about 9.5 TDC steps of early fb.

## Results

The figures are decoded TDC codes in half steps, sampled once a reference cycle at mid-cycle. `locked_cycles` counts the cycles at the end of the run whose magnitude is at most 3, back from the last one. `tdc_rms` and `tdc_mean` are taken over the last 100 cycles. The run below was made with `make behav-loop` on this repository.

| Figure | Cancellation on | Cancellation off |
|---|---|---|
| reference cycles simulated | 249 | 249 |
| locked_cycles | 183 | 0 |
| tdc_rms (half steps) | 1.00 | 22.6 |
| tdc_mean (half steps) | 0.00 | 0.00 |
| final fine code | 122 | 130 |

With the cancellation on, the loop settles in about 66 cycles and every code after that is ±1, because the DTC rounding error and INL stay well inside one TDC step. With it off, the TDC sees the modulator's sawtooth of one DCO period (340 ps, 85 half steps), whose rms over a uniform period is 24.5 half steps. The measured 22.6 is a little lower because the TDC clips at ±33.

The run used 72 to 77 s of CPU for both loops together in the runs made here (`cpu_seconds`, read from the ngspice process), and `make behav-loop` from a clean build took 114 s of wall time. The deck has been run at the typical figures above only. Corner fits of the DTC, TDC and DCO, the TDC gain in lock and the small-signal bandwidth are not part of this bench.
