# Eurilo

Eurilo is a fractional-N digital PLL IP on SKY130. It makes the 2.88 to 3.02 GHz half-rate transmit clock of a 6 Gb/s serial-link PHY from a 100 MHz reference. A first-order modulator dithers a multi-modulus divider between 28 and 31, and its quantization error is cancelled ahead of the phase detector by a 7-bit DTC that delays the reference. The 16-level vernier TDC therefore sees only the residual phase error. A proportional-integral filter, H(z) = α + β/(z − 1), drives the fine bank of a complementary LC DCO. Circuits are hand-written ngspice netlists, the loop logic is SystemVerilog, and the model, scripts and measurements are Python.

```
 ref_clk ──► DTC ──► PFD ──► TDC ──► loop filter ──► fine code ──► DCO ──► CML-to-CMOS ──► clk_out_p/n
 100 MHz      ▲      ▲        done        ▲           coarse code ─► ▲        buffer
              │      │                    │                          │           │
              │      └── fb ◄── retime ◄── MMD 16..31 ◄──────────────┼───────────┤
              │                                ▲ ratio 28..31        │
      DTC code ◄── error feedback ◄── gain × residue ◄── modulator   │
                                                                     │
 constant-gm bias ──► DCO tail, buffer                               coil (pi model, Q 10)
```

This release completes the parts of the specification. Every analog block is a transistor netlist, and the DTC is also drawn with gdstk, clean in DRC (Magic and the kit's KLayout deck) and LVS (netgen); every bench that uses the DTC simulates its netlist extracted from that layout. The logic (start-up sequencer, band search, DTC dither, sign-LMS gain calibration, lock detection, the frequency monitor and the register block, see `doc/logic.rst`) is SystemVerilog, co-simulated through d_cosim with the transistors, Verilated into an event-driven loop model with real-number blocks, and taken through the kit's stock OpenROAD flow (`doc/flow.rst`). The model's block parameters are fitted at each corner from short transistor runs, and a noise budget turns them into a jitter estimate. `doc/datasheet.rst` is the datasheet. Every row that misses, and every part still open, is listed in `signoff/pending` with its figure and reason.

## Results

Each figure names the run that made it. The DTC's figures, and those of every run that uses it, come from its netlist extracted from the layout (capacitance only); the other blocks are schematics with junction areas and estimated wire loads, because only the DTC is drawn. Figures of the loop model come from the model fitted to those runs. The block figures in the table below were read from the whole `signoff run signoff/eurilo.toml` that `.ci/run` made on a clean clone of commit 0fa66f4 with an empty HOME.

| Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| DCO lowest frequency (GHz) | ≤ 2.88 | 2.712 | 2.625 | 2.766 | schematic, bench dco |
| DCO highest frequency (GHz) | ≥ 3.02 | 3.145 | 3.126 | 3.139 | schematic, bench dco |
| Least coarse band overlap (%) | ≥ 25 | 47.4 | 41.9 | 52.2 | schematic, bench dco |
| DCO fine step, middle band (kHz) | ≤ 150 (plan) | 104.0 | 119.4 | 105.1 | schematic, bench dco |
| DCO power (mW) | ≤ 10 (plan) | 7.87 | 6.38 | 9.73 | schematic, bench dco |
| DCO settling after the largest coarse step (ns) | ≤ 30 | 22.2 | 27.7 | 18.2 | schematic, bench dco_settle |
| DCO settling after a fine step (ns) | ≤ 30 | 8.2 | 8.3 | 8.2 | schematic, bench dco_settle |
| DCO settling after power-up (ns) | | 103.2 | 121.2 | 91.2 | schematic, bench dco_settle |
| DTC full scale (ps) | ≥ 380 | 743.9 | 1261.5 | 442.6 | extracted layout, bench dtc |
| DTC full scale, 5 mismatch samples at tt (ps) | ≥ 380 | 726.3 to 762.7 | | | extracted layout, bench dtc |
| DTC step (ps) | | 5.86 | 9.93 | 3.49 | extracted layout, bench dtc |
| DTC INL, all codes (ps) | | 1.82 | 2.69 | 1.43 | extracted layout, bench dtc |
| DTC INL over the codes used (ps) | ≤ 1.2 (plan) | 0.87 | 1.50 | 0.69 | extracted layout, bench dtc |
| DTC INL fundamental after the gain fit, in phase (ps) | ≤ 0.3 | 0.048 | 0.027 | 0.042 | extracted layout, bench dtc |
| DTC INL fundamental after the gain fit, in quadrature (ps) | ≤ 0.5 | 0.029 | 0.105 | 0.098 | extracted layout, bench dtc |
| MMD ratio errors, ratios 16 to 31 | 0 | 0 | 0 | 0 | schematic, bench mmd |
| MMD power (mW) | ≤ 4 (plan) | 0.75 | 0.69 | 0.81 | schematic, bench mmd |
| Buffer duty cycle (%), stretch | 45 to 55 | 51.3 | 53.2 | 52.8 | schematic, bench buf |
| Buffer power (mW) | ≤ 5 (plan) | 4.21 | 3.42 | 4.91 | schematic, bench buf |

The DTC rows come from `signoff sim signoff/eurilo.toml dtc --corner CORNER` on this release's extracted layout (the mismatch samples from the merged netlist, whose merged fingers each take one mismatch draw). The DTC's INL fundamental is taken over the codes used in lock, one DCO period, after a least-squares gain and offset fit (`benches/dtc_post.py`), in phase with the sawtooth that a residual gain error leaves and in quadrature with it; the two limits are the plan's, held as rows of `signoff/eurilo.toml`. The settling limit of 30 ns (to within 50 kHz of the final frequency) is the plan's, held as rows of `signoff/eurilo.toml`. The DCO settles more slowly after power-up, mostly while the bias cell comes up, so the loop bench waits before it reads the DCO, and the start-up sequencer will have to wait at least 150 ns. The power figures of the DCO are taken in the middle band. At ff the DCO takes 9.73 mW of its 10 mW plan, and the buffer 4.91 of its 5 mW.

### TDC

The PFD and TDC are measured together by the tdc bench. It steps the interval between ref and fb over both signs, one conversion per reference cycle, decodes each conversion as sign × (count + ½), and brackets all 33 transitions in two passes, first on a grid one expected step apart over ±20.5 steps and then by one bisection. Each transition is therefore known within half a step's bracket, so a code narrower than its bracket reads 0 ps and its width is counted in a neighbour. The figures come from the same CI run, and the last row from its loop bench.

| Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Largest code width (ps) | ≤ 20 | 12.22 | 16.95 | 10.81 | schematic, bench tdc |
| Largest code width over 5 mismatch samples at tt (ps) | ≤ 20 | 11.93 to 15.73 | | | schematic, bench tdc |
| Mean step (ps) | about 8 at tt (plan) | 7.61 | 10.28 | 6.77 | schematic, bench tdc |
| Range (ps) | | 121.8 | 164.5 | 108.3 | schematic, bench tdc |
| done after the later edge (ps) | | 2226 | 2887 | 1710 | schematic, bench tdc |
| Sign errors, late codes, re-arm errors | 0 | 0 | 0 | 0 | schematic, bench tdc |
| Power of PFD and TDC (mW) | | 0.454 | 0.426 | 0.486 | schematic, bench tdc |
| Step fitted by the loop bench (ps) | | 8.57 | 10.00 | 7.50 | schematic, bench loop |

Five mismatch samples at ss were also run once outside CI (`signoff sim signoff/eurilo.toml tdc --corner ss --samples 5`). They read 17.15, 17.15, 22.56, 17.75 and 16.87 ps, so sample 3 misses 20 ps at the slow corner. A shorter rerun of that sample's deck put the TDC zero about 56 ps away from where the full run put it, and the cause of that disagreement is not found yet, so the ss mismatch figures are given with that caveat (TDC notes, mismatch fix). The specification holds the mismatch row at tt, where it is met.

### DTC layout

The DTC is drawn by `layout/eurilo_dtc.py` (gdstk), 96.5 × 83.0 µm, with the binary MIM units in rows of one bit each, bit 6 in the middle, dummies round the array and vss guards between the rows (DTC layout notes). `signoff run signoff/eurilo_dtc.toml` passes whole (SIGNOFF PASS): DRC is clean in Magic and the kit's KLayout deck, LVS matches in netgen, Magic extracts capacitance only (730.7 fF of wiring), and the full scale is met on Magic's extracted netlist at every corner and over five mismatch samples at tt. The layout fault (a met4 band one unit short) fails LVS. `doc/plots/eurilo_dtc_layout.png` shows the layout (`make layout-plot`).

| Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Full scale, extracted (ps) | ≥ 380 | 743.9 | 1261.5 | 442.6 | extracted layout, signoff/eurilo_dtc.toml |
| Full scale, extracted, 5 mismatch samples at tt (ps) | ≥ 380 | 734.5 to 754.2 | | | extracted layout, the same |
| Code 0 after code 127 against code 0 at the start, extracted (ps) | | −0.015 | −2.10 | −0.014 | extracted layout, bench dtc |

Every bench of `signoff/eurilo.toml` that uses the DTC (dtc, loop, settle, model) simulates its extracted netlist. `make layout` draws it, runs `signoff extract`, and merges Magic's netlist for simulation (`layout/merge_extracted.py`): fingers and MIM units that share every terminal and size become one device with m, capacitors between the same two nets are summed, and the shorted dummies are dropped. The merged netlist reads the full scale within 0.02 ps of Magic's at tt and ss and runs the full-scale deck in 40% of the time. The schematic has lost the wire estimates that stood in for the layout. Its ramp driver was first drawn as four fingers of 0.435 µm, which carry 20% less current at ss than the schematic's single 1.74 µm device, and extracted its step at ss grew to 11.5 ps; the driver is now two fingers of 0.87 µm in both the layout and the schematic (note on narrow fingers in the DTC's ramp driver).

The model bench moved these figures from the schematic (`signoff sim signoff/eurilo.toml model --corner CORNER` on this release's RTL and DTC sizes, the schematic still with its wire estimates then) to the extracted layout (the clean-clone CI run of commit 49c599d, on the merged netlist):

| Figure | tt, schematic | tt, extracted | ss, schematic | ss, extracted | ff, schematic | ff, extracted |
|---|---|---|---|---|---|---|
| DTC step, model fit (ps) | 5.72 | 5.85 | 9.79 | 9.92 | 3.38 | 3.48 |
| DTC INL, all codes, model fit (ps) | 0.72 | 1.78 | 0.67 | 2.68 | 0.64 | 1.43 |
| Worst bandwidth (MHz) | 3.03 | 2.88 | 2.80 | 3.12 | 0.50 | 0.60 |
| Cold start (µs) | 8.25 | 8.27 | 8.19 | 8.23 | 8.54 | 8.58 |
| Jitter, estimate (ps) | 0.96 | 1.06 | 1.13 | 1.38 | 1.12 | 1.25 |
| Worst spur (dBc) | −40.46 | −40.29 | −40.00 | −42.09 | −37.10 | −35.74 |

Extraction adds 2 to 3% to the step and raises the INL over all codes two to four times. The jitter rises most at ss (DTC ramp noise 0.62 ps against 0.51 ps) and stays within its stretch row. The bandwidth and spur figures move by a few tenths of a megahertz and about a decibel either way. That is about as much as the model bench on Magic's own netlist (`signoff sim` with the layout named but no merged netlist) differs from the CI run on the merged one, whose full scale agrees within 0.02 ps: 2.83 against 3.12 MHz at ss, −42.09 dBc at ss in both.

### Whole loop on transistors

The loop bench (`signoff sim signoff/eurilo.toml loop --corner CORNER`) runs every analog block as transistors and the loop logic through d_cosim, at a ratio of 29.37. It measures the DTC step and delay table, the TDC step and threshold offset, and the DCO at two fine codes in parallel runs, each DCO run reading the frequency 40 to 50 ns after the operating point and failing if it moved by more than 50 kHz from the 10 ns before. It presets the coarse and fine codes and the DTC gain word from them, and computes α and β by the closed form. Every deck restarts the MMD on one reference edge at 5 ns, so the DCO run predicts the whole deck's fb edges to within about 20 ps. An open-loop run of the whole deck then places each reference edge so that every conversion from the first closed-loop one sees the wanted phase error, with the logic held in reset for the DCO's settling time. At tt the loop runs 32 reference cycles from a 45 ps error. At ss and ff it runs 10 cycles from a 40 ps error, which shows the divider count and the sign of the correction but not settling. Beside each transistor run the bench runs the behavioural loop (Verilog-A DCO, behavioural dividers, DTC and TDC at this corner's gains, the same logic) from the same presets and error, and prints the largest difference of the two error sequences.

| Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Cycles held in lock at the end | ≥ 20 | 20 of 31 | | | extracted DTC and schematics, bench loop |
| Divider periods differing from the command | 0 | 0 of 31 | 0 of 8 | 0 of 9 | extracted DTC and schematics, bench loop |
| Corrections of the wrong sign | 0 | 0 of 7 | 0 of 6 | 0 of 7 | extracted DTC and schematics, bench loop |
| Analog power (mW) | ≤ 50 | 13.29 | 11.09 | 16.12 | extracted DTC and schematics, bench loop |
| Largest difference from the behavioural loop (% of the step) | ≤ 20 | 16.67 | 9.60 | 23.86 | extracted DTC and schematics, and model, bench loop |
| Initial phase error (ps) | | 45.0 | 40.0 | 40.1 | bench loop |
| rms TDC code in lock (half steps) | | 2.32 | | | bench loop |
| DTC step (ps) | | 5.84 | 9.93 | 3.49 | extracted DTC, bench loop |
| TDC step (ps) | | 8.57 | 10.00 | 7.50 | schematic, bench loop |
| DCO fine gain (kHz per code) | | 112.7 | 123.0 | 106.5 | schematic, bench loop |
| α, β | | 1.735, 0.0439 | 1.854, 0.0469 | 1.606, 0.0407 | closed form with the latency scale, bench loop |
| Coarse and fine preset | | 13, 109 | 10, 67 | 15, 133 | schematic, bench loop |
| CPU (s) | | 1123 | 590 | 1001 | bench loop |

The figures come from the clean-clone CI run of commit 0fa66f4, with the DTC as its merged extracted netlist. At tt the phase error falls from 45 ps to within 10 ps in 13 cycles, and the last 20 of the 31 conversions are held in lock, exactly the row's limit. The behavioural loop follows the transistors within 9.6% of the step at ss, 16.7% at tt and 23.9% at ff, where the transistor TDC, whose first threshold sits near half a step, reads one count more than the behavioural one in the first cycles (notes on the behavioural loop beside the transistor loop); the row is listed in `signoff/pending` at ff. Phase noise and random jitter are not given here. The transient has no device noise, so the rms codes above are quantization and residual errors, not random jitter.

### Settling runs

The settle bench (`signoff sim signoff/eurilo.toml settle --corner CORNER`) keeps the DTC, PFD and TDC on transistors and runs the DCO, buffer and MMD as one behavioural block through d_cosim, fitted at the corner from the same gain runs. It starts from the preset codes and an error of 5.25 TDC steps and runs 40 reference cycles, four more than before the loop's latency became two cycles (note on the settling run with two cycles of latency).

| Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Cycles held in lock at the end | ≥ 20 | 26 | 23 | 27 | extracted DTC, PFD, TDC on transistors, bench settle |
| Initial phase error (ps) | | 46.6 | 52.9 | 40.9 | bench settle |
| Corrections of the wrong sign | | 0 | 0 | 0 | bench settle |
| rms TDC code in lock (half steps) | | 1.94 | 1.66 | 2.27 | bench settle |
| CPU (s) | ≤ 1200 (plan) | 379 | 507 | 344 | bench settle |

The figures come from the clean-clone CI run of commit 0fa66f4, with the DTC as its merged extracted netlist. The row lock_corners is met at every corner. The loop and settle benches of a corner share their gain runs, and each reuses those that the other ran first, so the CPU of each depends on which bench reached a run first.

### Loop model

The model bench (`signoff sim signoff/eurilo.toml model --corner CORNER`) measures the blocks at its corner with short transistor runs (`model/fit_blocks.py`: the DCO band law, its settling, every DTC delay, the TDC thresholds, the PFD and MMD delays), fits the event-driven loop of `model/event/`, and runs it with the logic as built. Bandwidth is taken from a 0.5 ps sinusoidal phase modulation of the reference in lock, with 0.5 ps of seeded reference jitter, and is an estimate. Lock time runs from ENABLE to lock detection with the calibration time left out. The spur is the worst fractional tone of the DCO phase after calibration, and a run that leaves lock counts as 0 dBc.

| Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Bandwidth, worst fraction (MHz), estimate | 1.3 to 3.0 | 3.28 (30.000) | 4.20 (29.5) | 0.74 (29.5) | model on the extracted DTC, bench model |
| Bandwidth at 29.000, 30.000, 29 + 1 LSB, 29 + 8 LSB, 30 − 3 LSB, 29.5 (MHz), estimate | | 3.04, 3.28, 2.75, 2.25, 2.74, 1.88 | 2.85, 2.78, 2.68, 3.24, 3.17, 4.20 | 2.61, 2.86, 2.48, 2.20, 2.45, 0.74 | model on the extracted DTC, bench model |
| Cold start to lock, calibration left out, worst (µs) | ≤ 20 | 8.33 | 9.28 | 9.03 | model on the extracted DTC, bench model |
| Worst fractional spur (dBc) | ≤ −40 | −40.04 | −41.49 | −45.32 | model on the extracted DTC, bench model |
| Spur at 29.001, NFRAC 13117, 29.37 (dBc) | ≤ −40 | −47.3, −50.2, −59.0 | −41.5, −51.1, −55.6 | −53.3, −53.7, −45.7 | model on the extracted DTC, bench model |
| Integrated jitter 10 kHz to 50 MHz (ps), estimate | ≤ 2.0 (1.5 stretch) | 1.09 | 1.59 | 0.98 | model noise budget on the extracted DTC, bench model |
| Parts: DCO, reference, DTC ramp, quantization (ps), estimate | | 0.05, 0.15, 0.32, 1.03 | 0.05, 0.17, 0.63, 1.45 | 0.05, 0.14, 0.18, 0.95 | model noise budget on the extracted DTC, bench model |
| Free-running DCO phase noise at 1 MHz (dBc/Hz), estimate | ≤ −112 (plan) | −124.9 | −123.4 | −124.4 | schematic sensitivity and .noise, bench model |

The figures come from `signoff sim signoff/eurilo.toml model --corner tt,ss,ff` on this release's circuits, with every DTC simulated as its merged extracted netlist. Bandwidth is averaged over six seeds. The worst spur at tt is the run at 29 + 8 LSB after the 5% supply move. In lock the TDC's input sits on whole DTC steps (5.9 ps at tt against an 8 ps TDC step), so many conversions fall within the reference jitter of the sign boundary and the TDC gain there is several times its nominal value. The logic therefore multiplies α and β by LOCKSCALE once it declares lock, the inverse of the TDC gain that `model/lock_gain.py` measures in lock at tt (note on the bandwidth in lock), and the cold start stays near 9 µs, because acquisition still runs at the nominal words. After calibration the logic also scales α and β by the calibrated DTC word against its reset value. The DTC step moves 1.70 times from tt to ss and 0.59 times to ff, while the TDC step over the DCO's fine gain moves about 1.14 and 0.85 times, so the bandwidth reaches 4.20 MHz at ss. At ff and 29.5 the bandwidth falls to 0.74 MHz. There 2.950 GHz lies 0.05 of a fine step from a code, and the proportional step in lock, 0.37 codes for one half step, does not move the rounded fine code while the integrator sits near that code. The event-driven model with the same fit (`model/fits/ff.json`, the model bench's bandwidth cases over seeds 101 to 124, run by hand on commit 6198b0f) reads 1.81 to 2.65 MHz there with the band table moved a quarter or half of a fine step. The bandwidth row and the row `bandwidth_fast` (the same limits at ff, kept because every fraction at ff was once in range) are listed in `signoff/pending`. Three attempts on the logic did not hold ff and are not in this release (note on the bandwidth at the fast corner).

The jitter is an estimate, and its figures come from the same runs' noise budget at each corner (`model/noise_budget.py`, note on the jitter noise budget). ngspice has no periodic noise analysis, so the DCO's phase noise is built from the impulse sensitivity of 40 charge kicks in one transient and from .noise at 16 bias points of its cycle. The DTC's ramp noise comes from .noise at its ramp node. The reference's 0.5 ps is the specification's budget line, not a simulation. Quantization comes from the noiseless event-driven loop at NFRAC 0 and every fraction of the spur list, and dominates at every corner. The TDC, PFD, MMD and buffer add no random noise in this budget. The plots in `doc/plots/` show the phase noise by source at ss, the worst corner, and the DCO tuning of each fit (`model/plots.py`).

### Logic

The logic is described in `doc/logic.rst`. It is pipelined in the fb domain: only the thermometer decode and the sign sit between the TDC's done and the next fb edge, the decoded word is registered there, and the filter has the whole next cycle, so the fine code moves two fb edges after its conversion. A cycle without exactly one done, or with a bubble in the thermometer word, counts as empty, feeds zero to the filter and skips every calibration update. The logic bench (`signoff sim signoff/eurilo.toml logic`) closes the event-driven loop around the Verilated logic with the fits of `model/fits/` (the model bench's fits at tt, ss and ff of this release's circuits, `signoff sim signoff/eurilo.toml model --corner tt,ss,ff` on commit 0fa66f4) and judges 30 cases: cold starts at 28.8, 29.5, 30.2 and at a band edge, cold starts at 30.1 and 30.2 with the model bench's fit at ff, 125 °C and 1.89 V (`model/fits/ff_hot.json`, on this release's circuits, whose top band ends at 3.0404 GHz), a cold start at 29 + 1 LSB with the model bench's ss fit of the circuits of commit 9deb1b3, whose tank had a sixth of its fixed capacitance as MIM (`model/fits/ss_model_bench.json`) where band search keeps a band too low for the calibration's shift and the sequencer steps to the next band, a cold start at a band edge with the ss fit of the first drawn DTC's extraction (`model/fits/ss_extracted.json`, before its ramp driver was widened, whose 11.5 ps step puts the right word 2.1 times below the reset word), the reset gain word 50% off at the ss and ff fits and 2.1 times too high near an integer at the ss fit, fb stopped, a calibration that cannot succeed, near-integer fractions 29.001, 29.999 and 30.0005, retunes while locked and during acquisition, a long TDC saturation at ff, supply and temperature moved after calibration, cold starts one band off with the backstop active, one conversion in 100 without done while locked at ss, and the frequency monitor at 2.88, 2.95 and 3.02 GHz and with the DCO or the prescaler stopped. It also runs the Icarus reset test of `benches/logic_reset.py`. A case that misses and is listed in `signoff/pending` as `logic_case_NAME` is printed as a listed miss and not counted in `logic.failures`.

| Figure | Limit | Value | Source |
|---|---|---|---|
| Logic bench cases missed and not listed (logic.failures) | 0 | 0 of 29, 1 listed | model, bench logic |
| Outputs unknown after reset (logic.reset_unknowns) | 0 | 0 | Icarus, bench logic |
| Cold start to lock at 28.8, 29.5 and 30.2, tt fit (µs) | | 13.4, 15.8, 13.8 | model, bench logic |
| Cold start to lock at the band 8 edge 29.3686, ss fit of the first drawn DTC (µs) | ≤ 20 | 15.1 | model, bench logic |
| Cold start to lock at 30.1 and 30.2, fit at ff, 125 °C and 1.89 V (µs) | ≤ 20 | 13.2, 17.9 | model, bench logic |
| Calibrated word error at 29.5, 29.001, 29.999 and 30.0005, tt fit (%) | | −0.36, −0.37, −0.35, −0.36 | model, bench logic |
| Calibrated word error with the reset word 50% off, ss and ff fits (%) | | −0.33, −0.75 | model, bench logic |
| Word error after a supply and temperature move at 29.5 and 29.999 (%) | ±1 | −0.38, −0.29 | model, bench logic |
| Word error with one conversion in 100 dropped in lock, ss fit (%) | ±1 | −0.67 | model, bench logic |
| Relock after fb stops, and after a retune during acquisition (µs) | ≤ 20 | 15.6, 23.5 (listed miss) | model, bench logic |
| FINE read back mixed during a retune from 29.99 to 30.01 | 0 | 0 of 5348 | model, bench logic |

The figures come from `signoff sim signoff/eurilo.toml logic` on this release's RTL. The fits of the logic bench are the model bench's at tt, ss and ff on this release's circuits, and those of the extracted DTC's first layout, of the MIM tank at ss and of the crossing at ff, 125 °C and 1.89 V named above, while the model bench fits its own at each corner in CI. The relock after a retune during acquisition misses its 20 µs on this release's tt fit and is listed in `signoff/pending` (logic_case_retune_acquiring); on the earlier fits of the CI run of commit 284da72 it read 19.6 µs, and over seeds 1 to 16 of 21 cases, run outside CI on those fits, it missed once (22.17 µs at seed 7), the relock after fb stops missed once (20.06 µs at seed 1), and the word tracked at exactly one half read −0.46% on average and −0.83% at worst (notes on the pipelined band tracker and calibration).

### Flow

The logic goes through the kit's stock OpenROAD flow for sky130hd (`flow/`, `doc/flow.rst`) as the command bench flow of `signoff/eurilo.toml`, on 4 threads. fb is constrained at 9.6 ns, because a ratio of 28 at 28.999 runs 9.655 ns, and both corners (ss_100C_1v60 and ff_n40C_1v95) carry a 5% derate. The flow's `make lvs` fails as installed, so it is not run. Timing is repaired after the clock tree and again on the global routes.

| Figure | Limit | Value | Source |
|---|---|---|---|
| Router and antenna violations (flow.route_violations) | 0 | 0 | `signoff sim signoff/eurilo.toml flow` on commit f8cf4ed |
| Worst setup slack, slow and fast (ns) | ≥ 0 | +0.252, +0.213 | the same |
| Worst hold slack, slow and fast (ns) | ≥ 0 | +0.480, +0.197 | the same |
| Cells after synthesis | below 15,984 | 15,711 | flow run6 |
| Cell area and die area (µm²) | | 185,443, 409,798 | the same |
| Power, slow and fast corner (mW), default activity, estimate | about 2 (plan) | 34.2, 50.2 | the same |
| Wall time and CPU on 4 threads (min) | 30 (plan) | 24.6, 63.4 | `signoff sim signoff/eurilo.toml flow` on commit f8cf4ed, beside other runs |

Run6 took the committed configuration of this release, without the repair on the global routes, and ended at −0.054 ns of setup slack at the slow corner, on a read path into reg_rdata that a hold buffer had lengthened. Run7 repeated the routing from run6's clock tree with that repair, which fixed 14 endpoints in 11 s, and the configuration keeps it (note on the flow's run time). The bench run on commit f8cf4ed, with that configuration, gave the figures above. The power comes from the flow's report with OpenSTA's default switching activity and every clock running, so it is an upper estimate, and it is far above the plan's 2 mW; no activity from the logic bench is read yet (listed in `signoff/pending` as logic_power). The routed logic is shown in `doc/plots/` (`make flow-plot`).

### Frequency monitor and prescaler

The prescaler (`circuits/eurilo_prescaler.spice`) divides the buffer's clk_div by 32 in five TSPC divide-by-2 stages behind a NAND of clk and en, and with en low it holds its output low and draws almost nothing. Its bench (`benches/prescaler.sp`) drives it from the DCO's top band through the buffer and times 2 output periods against the clk_div period. The monitor logic counts the prescaler's output over 4096 reference cycles and hands the count to the register block (`doc/logic.rst`, Frequency monitor). The model bench reads the monitor in lock at 2.88, 2.95 and 3.02 GHz and prints the worst error against the DCO's mean frequency over the gate.

| Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Prescaler periods differing from 32 input periods, of 2 | 0 | 0 | 0 | 0 | schematic, bench prescaler |
| Prescaler input frequency (GHz) | | 3.117 | 3.076 | 3.133 | schematic, bench prescaler |
| Prescaler power, enabled (mW) | ≤ 1.5 (plan) | 0.391 | 0.356 | 0.422 | schematic, bench prescaler |
| Prescaler clock pin (fF) | | 8.26 | 7.27 | 8.55 | schematic, bench prescaler |
| Prescaler supply current, disabled (µA) | | 0.32 | 0.18 | 0.26 | schematic, bench prescaler |
| Monitor error, worst of 2.88, 2.95 and 3.02 GHz (ppm) | ±1000 | +162.65 | +162.60 | +162.64 | model, bench model |

The prescaler figures come from `signoff sim signoff/eurilo.toml prescaler --corner CORNER` and the monitor's from `signoff sim signoff/eurilo.toml model --corner CORNER`, both on this release's circuits and RTL. Every monitor reading is the whole count nearest to 128 times the ratio (3687, 3776 and 3866), so the error is the gating's rounding, at most ±2 counts. At both crossed corners the prescaler also divides by exactly 32 (`benches/prescaler_crossings.txt`).

### Crossed corners

The shortest bench of each block was also run at the crossings of the specification's ranges (slow and cold, fast and hot at low and high supply, passives against transistors). Each case that once failed is kept as a row of `signoff/eurilo.toml` or listed in `signoff/pending`. The two DCO crossings with the passives against the transistors are rows of their own configuration, `signoff/eurilo_crossings.toml`, because a corner added to `signoff/eurilo.toml` would also run every row that names no corner, the whole transistor loop among them. The DCO, settling, MMD and buffer cases come from `signoff sim` runs of their benches on this release's circuits (the crossing rows with `--corner tt,ss,ff`, the others with the corner and `--at` values of their line), the DTC cases from the runs of an earlier release and the TDC's from the run named in its line, because those blocks have not changed since.

| Block | Case | Result |
|---|---|---|
| DCO | ss, −40 °C | f_min 2.731 GHz, f_max 3.282 GHz, overlap 32.3% (rows) |
| DCO | ff, 125 °C, 1.71 V | f_min 2.705 GHz, f_max 3.069 GHz, overlap 66.1% (rows) |
| DCO | ff, 125 °C, 1.89 V | f_min 2.687 GHz, f_max 3.044 GHz, overlap 66.8% (rows) |
| DCO | ff, 125 °C, 1.89 V, resistors and capacitors high | f_max 3.047 GHz, f_min 2.574 GHz (row dco_high_fast_hot_passives_high) |
| DCO | ss, −40 °C, 1.71 V, resistors and capacitors low | f_min 2.859 GHz, f_max 3.257 GHz (row dco_low_slow_cold_passives_low) |
| DCO | tt, −40 °C and 125 °C | coarse settling 22.0 and 21.8 ns, fine 8.6 and 7.9 ns (rows) |
| DCO | ss, −40 °C | coarse settling 27.9 ns, fine 8.9 ns (rows) |
| Buffer | ss, −40 °C | toggles at 3.267 GHz, duty 49.3% (row buffer_slow_cold) |
| Buffer | ff, 125 °C, 1.71 V | duty 52.7% |
| DTC | ss, −40 °C | full scale 1044.9 ps, INL 3.2 ps over all codes and 0.58 ps over the codes used |
| DTC | ff, 125 °C, 1.71 V | full scale 517.4 ps, INL 0.41 ps |
| MMD | ss, −40 °C | 0 ratio errors at 3.277 GHz, retime slack 65.0 ps |
| MMD | ff, 125 °C, 1.71 V | 0 ratio errors, retime slack 120.0 ps |
| MMD | ff, 125 °C and 27 °C, 1.89 V | 0 ratio errors, retime slack 128.4 and 126.0 ps (rows) |
| TDC | ss, −40 °C | largest code width 16.21 ps; within about 0.015 ps of zero no valid done comes out, and up to 0.1 ps a runt one (one run of the tdc bench, commit 284da72; listed in `signoff/pending`) |
| TDC | ff, 125 °C, 1.71 V | largest code width 11.13 ps (the same) |
| Prescaler | ss, −40 °C | 0 ratio errors at 3.277 GHz, 0.355 mW (`make prescaler-crossings`) |
| Prescaler | ff, 125 °C, 1.71 V | 0 ratio errors at 3.065 GHz, 0.360 mW (the same) |

The DCO's oscillation first died at ss and −40 °C in the lowest band, where the thresholds of a regular PMOS and NMOS pair nearly fill the 1.71 V supply. The PMOS pair is now low-threshold, and the dco bench checks that the swing of every band run is still growing or steady at its end, so a dying tank fails there.

## What you need

`signoff` is the project's sign-off command and must be on your PATH. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `make check` prints. The machine also needs ngspice 45 with XSPICE d_cosim, Verilator 5, Icarus Verilog, OpenVAF, Yosys with read_slang, Magic, netgen, OpenROAD-flow-scripts under `$FLOW_HOME`, a C++ compiler and the SKY130 PDK under `$PDK_ROOT`, and `$PYTHON_EXE` must name a Python with the klayout module for the layout plot. The Python packages (numpy, scipy, matplotlib, pytest and gdstk) are installed by the make targets from `requirements.txt`.

## Running it

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | installs the Python packages, builds the co-simulation model and runs the whole transistor loop at the typical corner |
| `make check` | installs, builds, draws the DTC, runs the tests and then `signoff run` on the three configurations (`signoff/eurilo.toml`, `signoff/eurilo_dtc.toml` and `signoff/eurilo_crossings.toml`), and prints `signoff/pending`; this is what CI runs |

Other targets are `make event` (the event-driven loop model and its probe), `make layout` (the DTC's GDS and the schematic that LVS compares it with, under `build/layout/`), `make layout-plot` (the layout PNG), `make flow` (the OpenROAD flow of the logic), `make prescaler-crossings` (the prescaler at the crossed corners, with its record), `make results RUN=...` (the datasheet's results table from the last signoff reports), `make lock-gain` (the TDC gain in lock and the LOCKSCALE word), `make behav-loop` (the behavioural loop, with the Verilog-A DCO), `make tables` (the sizing tables in `model/tables/`) and `make test` (pytest only).

## Layout

| Path | Contents |
|---|---|
| `circuits/` | one subcircuit a file: bias, coil, dco, buf, mmd, dtc, pfd, tdc, prescaler |
| `benches/` | ngspice decks of the block benches (dco, dco_settle, dtc, tdc, mmd, buf, prescaler) and of the DTC's full-scale bench on its extracted netlist, the behavioural loop, the scripts of the logic, model and DTC post-processing benches, and the prescaler's crossed-corner record |
| `rtl/` | loop logic: sequencer, band search, dither, calibration, lock detection, frequency monitor, registers, modulator, DTC code path, TDC capture, loop filter |
| `layout/` | the DTC's gdstk layout script and its plot script |
| `flow/` | the logic's OpenROAD flow: script, configuration and constraints |
| `model/` | loop and settle bench script, block fits, coefficient script, TDC gain in lock (`lock_gain.py` and its record), the jitter noise budget and phase-noise tool (`noise_budget.py`, `phase_noise.py`), plot generator (`plots.py`, plots in `doc/plots/`), sizing tables, co-simulation wrapper, behavioural blocks, the event-driven loop (`model/event/`) and its per-corner fits (`model/fits/`) |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
| `signoff/` | the project's configuration, the DTC's drawn configuration, the DCO's passives crossings, the locked limits and the pending list |
| `doc/` | the datasheet and its results-table generator, the logic and flow descriptions, the design review table, the plots, and one note for each design failure met |

## Loop coefficients

`model/coefficients.py` computes α and β from the closed form of Introduction to System Modeling and Verification of Digital Phase-Locked Loop (translated title), Section II.1, equations (7) to (9). For an 8 ps TDC step, 150 kHz per fine code, N = 29.5 and a 2 MHz bandwidth at ζ = 1 it gives α = 1.593 and β = 0.0403. That form is an s-domain design. The fine code moves two fb edges after its conversion and is then held for a whole cycle, so the script models the loop in z with the filter delayed by two reference cycles and a zero-order hold of one cycle on the fine code. The closed form alone then reads 2.70 MHz with 61.3° of phase margin and 1.6 dB of peaking (2.35 MHz with one cycle of latency). The script therefore finds, by bisection, the scale of α and β together that brings the z-domain loop back to 2.0 MHz. At two cycles it is 0.7668 (0.8504 at one), and the scaled loop has 60.8° of margin and 1.9 dB of peaking. The scale depends on the reference, the bandwidth, ζ and the latency, but not on the block gains. With the fine gain 15% below the design value the scaled loop reads 1.70 MHz with 2.1 dB of peaking, which is the peaking that the spur budget carries. `python3 model/coefficients.py` prints the closed form, the scale, the scaled words and their bandwidth, margin and peaking at the latency that you give with `--latency` (2 by default).

The logic's reset words, ALPHA 443 (Q4.8, 1.730) and BETA 179 (Q0.12, 0.0437), are the scaled closed form at the tt figures (8.57 ps, 113.5 kHz a fine code, N = 29.5), which `python3 model/coefficients.py --step 8.57e-12 --k-dco 113.5e3` prints. They read 2.00 MHz with 60.9° of margin and 1.9 dB of peaking there. The loop bench computes α and β again at each corner from the TDC step and fine gain that it measures, applies the same scale (printed as latency_scale), and checks the sign of each correction with the fine code two fb edges after its conversion. The noise budget, its plot and the lock-gain fit use the same two cycles of latency. In lock the logic also multiplies α and β by LOCKSCALE (343, Q1.10), the inverse of the TDC gain in lock that `model/lock_gain.py` fits to the event-driven model's closed-loop response at the tt fit of the model bench (`make lock-gain`, about three minutes on 6 cores; record in `model/lock_gain.txt`). That gain has no fixed point, because the TDC acts partly as a sign detector whose gain falls as α rises, so the script takes the mean of the largest gains over a fixed series of four runs. The record and its word were made with one cycle of latency in the fit and the earlier reset words (577 and 234), and have not been measured again since.

## Bench CPU time

Every ngspice run uses one thread. The command benches print their own cpu_seconds, and their figures below come from the clean-clone CI run of commit bd6604c with an empty HOME, which passed in 30.9 minutes (SIGNOFF OPEN for `signoff/eurilo.toml`, SIGNOFF PASS for `signoff/eurilo_dtc.toml` and `signoff/eurilo_crossings.toml`, exit 0). The deck benches' figures come from the same run, as the wall time from writing each run's deck to its log. Up to eight runs and the flow's four threads shared the 8-core machine, so they are longer than a run alone would take.

| Bench | Time per run | Runs in CI | Note |
|---|---|---|---|
| dco | 1.9 to 2.3 min of wall time | 6 | band runs over the coarse and fine codes, the two band extremes run on until settled |
| dco, `signoff/eurilo_crossings.toml` | 2.9 and 3.0 min of wall time | 2 | the same deck at the two crossings with the passives against the transistors |
| dco_settle | 2.0 to 2.1 min of wall time | 7 | one transient: power-up, a fine step and the largest coarse step each way |
| dtc | 1.3 to 1.6 min of wall time | 8 | one transient through all 128 codes, on the merged extracted netlist |
| tdc | 3.0 to 3.8 min of wall time | 8 | about 75 conversions at the tight charge tolerance that the tap nodes need |
| mmd | 2.1 to 2.9 min of wall time | 5 | 18 output periods over all 16 ratios |
| buf | 0.1 to 0.2 min of wall time | 4 | |
| prescaler | 0.3 to 0.4 min of wall time | 3 | 2 output periods of five TSPC stages from the buffer at the DCO's top band |
| loop | 22.8 min of CPU at tt, 11.8 at ss, 12.4 at ff | 3 | gain runs shared with the settle bench, one placement run of the whole deck, the behavioural loop, then the loop |
| settle | 8.0 min of CPU at tt, 6.7 at ss, 9.3 at ff | 3 | the same gain runs, then a placement and a 40-cycle run around the behavioural oscillator |
| model | 4.2 min of CPU at tt, 3.8 at ss, 4.2 at ff | 3 | block fits (ngspice), event-driven runs and the noise budget |
| flow | 42.0 min of CPU, 21.2 of wall time | 1 | the kit's stock OpenROAD flow on 4 threads, both corners in one run |
| logic | under 1 min | 1 | the event-driven cases and the Icarus reset test |

The loop bench at tt took 28.6 minutes of wall time for its 22.8 minutes of CPU. The loop and settle benches share their gain runs, so each corner's shared runs are counted in whichever of the two ran them first; the sum over both is the comparable figure (30.9 minutes at tt here, 25.0 in the clean-clone CI run of commit 0fa66f4, which passed in 25.7 minutes with the same circuits and logic).

The tdc bench and the two crossing runs of the dco bench take longer than the 1 to 3 minutes that the plan allows each block bench. The loop bench's cost is broken down in the notes on the loop's CPU time. A CI run is bound by throughput: at its start far more processes than cores share the machine, and the same ngspice decks then cost 1.3 to 1.5 times the CPU that they take with a few cores free (note on the CI run time). The loop and settle benches of a corner share their gain runs, and the dco, mmd, prescaler and buf decks are shorter or use KLU.
