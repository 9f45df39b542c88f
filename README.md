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

This release holds the first loop: every analog block as first-cut transistors, with the loop filter and the modulator co-simulated through d_cosim. The prescaler, band search, calibration, lock detection, the register block, the fitted model, the layout of the DTC and the logic flow are not built yet, and every row that waits for them is listed in `signoff/pending`.

## Results

Each figure names the run that made it. All come from schematics with junction areas and estimated wire loads, because no block is drawn yet. The block figures were read from a whole `signoff run signoff/eurilo.toml` that `.ci/run` made on a clean clone of commit f2c042a, and they agree with single runs of each bench (`signoff sim signoff/eurilo.toml BENCH --corner CORNER`). The loop figures come from single runs of the loop bench on commit a083c51, whose fix of the bench's bus names came after that CI run.

| Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| DCO lowest frequency (GHz) | ≤ 2.88 | 2.725 | 2.638 | 2.785 | schematic, bench dco |
| DCO highest frequency (GHz) | ≥ 3.02 | 3.111 | 3.086 | 3.115 | schematic, bench dco |
| Least coarse band overlap (%) | ≥ 25 | 55.8 | 50.0 | 61.5 | schematic, bench dco |
| DCO fine step, middle band (kHz) | ≤ 150 (plan) | 104.9 | 109.2 | 102.2 | schematic, bench dco |
| DCO power (mW) | ≤ 10 (plan) | 7.10 | 5.97 | 8.73 | schematic, bench dco |
| DTC full scale (ps) | ≥ 380 | 697.8 | 1160.4 | 427.0 | schematic, bench dtc |
| DTC full scale, 5 mismatch samples at tt (ps) | ≥ 380 | 679 to 704 | | | schematic, bench dtc |
| DTC step (ps) | | 5.49 | 9.14 | 3.36 | schematic, bench dtc |
| DTC INL, all codes (ps) | ≤ 1.2 (plan) | 0.60 | 0.58 | 0.60 | schematic, bench dtc |
| MMD ratio errors, ratios 16 to 31 | 0 | 0 | 0 | 0 | schematic, bench mmd |
| Buffer duty cycle (%), stretch | 45 to 55 | 51.4 | 50.0 | 49.1 | schematic, bench buf |
| Buffer power (mW) | ≤ 5 (plan) | 4.19 | 3.63 | 4.79 | schematic, bench buf |

The TDC and loop figures are in the tables below. They are given with the run that made them.

### TDC

The PFD and TDC are measured together by the tdc bench, which sweeps the interval between ref and fb over both signs, one conversion per reference cycle, and locates every threshold by code density on a grid of a third of a step. The bench figures come from `signoff sim signoff/eurilo.toml tdc --corner tt,ss,ff --samples 5` on the committed design, and the mean step in the last row from the loop bench.

| Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Largest code width (ps) | ≤ 20 | 10.97 | 14.88 | 9.61 | schematic, bench tdc |
| Largest code width over 5 mismatch samples at tt (ps) | ≤ 20 | 10.67 to 21.33 | | | schematic, bench tdc |
| Mean step (ps) | about 8 at tt (plan) | 8.01 | 10.57 | 7.25 | schematic, bench tdc |
| Range (ps) | | 128.1 | 169.1 | 116.0 | schematic, bench tdc |
| done after the later edge (ps) | | 2147 | 2811 | 1706 | schematic, bench tdc |
| Power of PFD and TDC (mW) | | 0.470 | 0.441 | 0.505 | schematic, bench tdc |
| Step fitted by the loop bench (ps) | | 8.00 | 10.00 | 6.67 | schematic, bench loop |

Sample 3 of the mismatch run misses the limit (21.33 ps), so the mismatch row is open in `signoff/pending`. Its narrowest code is negative, so the sign boundary sits past the first threshold on one side.

### Whole loop on transistors

The loop bench (`signoff sim signoff/eurilo.toml loop --corner CORNER`) runs every analog block as transistors and the loop logic through d_cosim, at a ratio of 29.37. It measures the DTC step, the TDC step and the DCO fine gain at its corner, presets the coarse and fine codes and the DTC gain word from them, and computes α and β by the closed form. Two short open-loop runs then place the reference so that the first closed-loop conversion sees the wanted phase error. At tt the loop runs 35 reference cycles from a 45 ps error. At ss and ff it runs 12 cycles from the locked codes with a 40 ps error, which shows the divider count and the sign of the correction but not settling.

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| DTC step (ps) | 5.49 | 9.10 | 3.24 | schematic, bench loop |
| TDC step (ps) | 8.00 | 10.00 | 6.67 | schematic, bench loop |
| DCO fine gain (kHz per code) | 110.6 | 120.0 | 104.0 | schematic, bench loop |
| α, β | 2.150, 0.0544 | 2.478, 0.0627 | 1.906, 0.0483 | closed form, bench loop |
| Coarse and fine preset | 12, 155 | 9, 79 | 15, 125 | schematic, bench loop |
| Initial phase error (ps) | 45.0 | 40.0 | not reached | schematic, bench loop |
| Divider periods differing from the command | 0 of 34 | 0 of 11 | not reached | schematic, bench loop |
| Corrections of the wrong sign | 0 of 28 | 0 of 7 | not reached | schematic, bench loop |
| Cycles held in lock at the end | 0 | | | schematic, bench loop |
| TDC rms code in lock (half steps) | 17.42 | | | schematic, bench loop |
| Analog power (mW) | 12.36 | 10.77 | | schematic, bench loop |
| CPU (s) | 4168 | 2137 | over 2000 in the first placement run | bench loop |

At tt the loop does not lock. The first error is corrected with the right sign and crosses zero after nine cycles, but the feedback then drifts early to -79 ps while the fine code climbs from 143 to 182, so the DCO in the loop runs faster than the placement runs measured. The cause is open, and lock_typical is listed in `signoff/pending`. At ss the phase error falls from 40 ps to 7 ps in the 12 cycles, and the fine code steps from its preset of 79 to 71 on the first conversion, which is the right sign for a late feedback. At ff the first placement run (25 ns) took more than 2000 s of CPU, about eight times the tt run, so the ten-cycle run cannot finish within the bench's time limit. That corner stays open in `signoff/pending` until the cause is found. The settling run at ss and ff belongs to the settle bench, which is not built yet. Phase noise and random jitter are not given here. The transient has no device noise, so the rms codes above are quantization and residual errors, not random jitter.

### Crossed corners

The shortest bench of each block was also run at the crossings of the specification's ranges (slow and cold, fast and hot at 1.71 V). Each case that once failed is kept as a row of `signoff/eurilo.toml` or listed in `signoff/pending`.

| Block | Case | Result |
|---|---|---|
| DCO | ss, −40 °C, cap high | f_min 2.714 GHz, f_max 3.223 GHz, overlap 29.3% (row) |
| DCO | ss, −40 °C, cap low | first missed f_min at 2.891 GHz, mended by more fixed capacitance, now 2.864 GHz |
| DCO | ff, 125 °C, 1.71 V | f_min 2.714 GHz, f_max 3.043 GHz, overlap 67.9% (row) |
| Buffer | ss, −40 °C | does not toggle, listed as open (row buffer_slow_cold) |
| Buffer | ff, 125 °C, 1.71 V | duty 47.8% |
| DTC | ss, −40 °C | full scale 1044.9 ps, INL 3.2 ps over all codes and 0.58 ps over the codes used |
| DTC | ff, 125 °C, 1.71 V | full scale 517.4 ps, INL 0.41 ps |

## What you need

`signoff` is the project's sign-off command and must be on your PATH. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `make check` prints. The machine also needs ngspice 45 with XSPICE d_cosim, Verilator 5, Icarus Verilog, OpenVAF, a C++ compiler and the SKY130 PDK under `$PDK_ROOT`. The Python packages (numpy, scipy, matplotlib and pytest) are installed by the make targets from `requirements.txt`.

## Running it

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | installs the Python packages, builds the co-simulation model and runs the whole transistor loop at the typical corner |
| `make check` | installs, builds, runs the tests and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`; this is what CI runs |

Other targets are `make behav-loop` (the behavioural loop, with the Verilog-A DCO), `make tables` (the sizing tables in `model/tables/`) and `make test` (pytest only).

## Layout

| Path | Contents |
|---|---|
| `circuits/` | one subcircuit a file: bias, coil, dco, buf, mmd, dtc, pfd, tdc |
| `benches/` | ngspice decks of the block benches and the behavioural loop |
| `rtl/` | loop logic: modulator, DTC code path, TDC capture, loop filter, DCO code registers |
| `model/` | coefficient script, loop bench, sizing tables, co-simulation wrapper, behavioural models |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review table and one note for each design failure met |

## Loop coefficients

`model/coefficients.py` computes α and β from the closed form of Introduction to System Modeling and Verification of Digital Phase-Locked Loop (translated title), Section II.1, equations (7) to (9). For an 8 ps TDC step, 150 kHz per fine code, N = 29.5 and a 2 MHz bandwidth at ζ = 1 it gives α = 1.593 and β = 0.0403. The loop bench computes them again at each corner from the TDC step and fine gain that it measures.

## Bench CPU time

The CPU time of one run of each bench at one corner was measured on a shared 8-core machine, so the figures are upper bounds. `signoff run` runs the benches in parallel, and the typical loop run sets the length of a whole run.

| Bench | CPU per corner | Note |
|---|---|---|
| dco | 3 min | 71 short transients over the coarse and fine codes |
| dtc | 2.5 min | one transient through all 128 codes |
| tdc | 17 to 19 min | 137 conversions, at the tight charge tolerance that the tap nodes need |
| mmd | 7 min | 18 output periods over all 16 ratios |
| buf | 0.5 min | |
| loop | 69 min at tt, 36 min at ss | gains, two placement runs, then the loop |

The loop bench prints its own CPU time as cpu_seconds.
