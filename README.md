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

This release holds the first loop with the repairs that its review asked for. Every analog block is a first-cut transistor netlist, and the loop filter and the modulator are co-simulated through d_cosim. The DCO now settles within 30 ns of a code change, the buffer is AC-coupled from the tank and toggles at every corner and crossing, and the TDC keeps its sign boundary on its first threshold over mismatch. The prescaler, band search, calibration, lock detection, the register block, the fitted model, the layout of the DTC and the logic flow are not built yet, and every row that waits for them is listed in `signoff/pending`.

## Results

Each figure names the run that made it. All come from schematics with junction areas and estimated wire loads, because no block is drawn yet. The block figures were read from the whole `signoff run signoff/eurilo.toml` that `.ci/run` made on a clean clone of commit 383c1a6 with an empty HOME, and the same figures came from the run on commit a865cdb before it and from the single runs of each bench made while designing (`signoff sim signoff/eurilo.toml BENCH --corner CORNER`) gave the same values.

| Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| DCO lowest frequency (GHz) | ≤ 2.88 | 2.723 | 2.641 | 2.774 | schematic, bench dco |
| DCO highest frequency (GHz) | ≥ 3.02 | 3.117 | 3.098 | 3.111 | schematic, bench dco |
| Least coarse band overlap (%) | ≥ 25 | 51.2 | 46.6 | 56.2 | schematic, bench dco |
| DCO fine step, middle band (kHz) | ≤ 150 (plan) | 103.1 | 118.8 | 104.4 | schematic, bench dco |
| DCO power (mW) | ≤ 10 (plan) | 7.85 | 6.37 | 9.73 | schematic, bench dco |
| DCO settling after the largest coarse step (ns) | ≤ 30 | 21.7 | 26.8 | 17.8 | schematic, bench dco_settle |
| DCO settling after a fine step (ns) | ≤ 30 | 8.3 | 8.3 | 7.8 | schematic, bench dco_settle |
| DCO settling after power-up (ns) | | 102.2 | 121.3 | 90.7 | schematic, bench dco_settle |
| DTC full scale (ps) | ≥ 380 | 697.8 | 1160.4 | 427.0 | schematic, bench dtc |
| DTC full scale, 5 mismatch samples at tt (ps) | ≥ 380 | 679 to 704 | | | schematic, bench dtc |
| DTC step (ps) | | 5.49 | 9.14 | 3.36 | schematic, bench dtc |
| DTC INL, all codes (ps) | ≤ 1.2 (plan) | 0.60 | 0.58 | 0.60 | schematic, bench dtc |
| MMD ratio errors, ratios 16 to 31 | 0 | 0 | 0 | 0 | schematic, bench mmd |
| MMD power (mW) | ≤ 4 (plan) | 0.74 | 0.68 | 0.80 | schematic, bench mmd |
| Buffer duty cycle (%), stretch | 45 to 55 | 51.4 | 53.6 | 52.8 | schematic, bench buf |
| Buffer power (mW) | ≤ 5 (plan) | 4.21 | 3.43 | 4.91 | schematic, bench buf |

The settling limit of 30 ns (to within 50 kHz of the final frequency) is the plan's, held as rows of `signoff/eurilo.toml`. The DCO settles more slowly after power-up, mostly while the bias cell comes up, so the loop bench waits before it reads the DCO, and the start-up sequencer will have to wait at least 150 ns. The power figures of the DCO are taken in the middle band. At ff the DCO takes 9.73 mW of its 10 mW plan, and the buffer 4.91 of its 5 mW.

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

### Whole loop on transistors

The loop bench (`signoff sim signoff/eurilo.toml loop --corner CORNER`) runs every analog block as transistors and the loop logic through d_cosim, at a ratio of 29.37. It measures the DTC step, the TDC step and the DCO at two fine codes in parallel runs, each DCO run reading the frequency 50 to 60 ns after the operating point and failing if it moved by more than 50 kHz from the 10 ns before. It presets the coarse and fine codes and the DTC gain word from them, and computes α and β by the closed form. An open-loop run of the whole deck then places the reference so that the first closed-loop conversion sees the wanted phase error, and the logic is held in reset for the DCO's settling time. At tt the loop runs 32 reference cycles from a 45 ps error. At ss and ff it runs 10 cycles from a 40 ps error, which shows the divider count and the sign of the correction but not settling. The figures come from the CI run named above.

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| DTC step (ps) | 5.49 | 9.10 | 3.24 | schematic, bench loop |
| TDC step (ps) | 8.57 | 10.00 | 7.50 | schematic, bench loop |
| DCO fine gain (kHz per code) | 113.5 | 123.7 | 105.9 | schematic, bench loop |
| α, β | 2.246, 0.0569 | 2.403, 0.0608 | 2.107, 0.0533 | closed form, bench loop |
| Coarse and fine preset | 12, 173 | 9, 135 | 15, 87 | schematic, bench loop |
| Initial phase error (ps) | not reached | 40.0 | not reached | schematic, bench loop |
| Divider periods differing from the command | not reached | 0 of 9 | not reached | schematic, bench loop |
| Corrections of the wrong sign | not reached | 0 of 6 | not reached | schematic, bench loop |
| Cycles held in lock at the end | not reached | | | schematic, bench loop |
| Analog power (mW) | not reached | 11.12 | not reached | schematic, bench loop |
| CPU (s) | 1155, stopped at the placement check | 2050 | over 45 min, stopped | bench loop |

At ss the phase error falls from 40 ps to 5 ps in the ten cycles, and the fine code steps from its preset of 135 to 124 on the first conversion, which is the right sign for a late feedback. The typical and fast corners did not reach their loop runs. At tt the placement run of the whole deck found the fb edge at which the logic leaves reset 4.4 ns from where the DCO gain run predicted it, and the bench stops when that exceeds 4 ns. The fb phase after the operating point differs between decks that differ by the TDC (the notes on the placement at ss give both cases), so the reference has to be anchored on a run of the whole deck itself, which is not built yet. At ff the operating point of the whole deck fails on the buffer's AC-coupled node an (singular matrix, gmin and source stepping fail), ngspice falls back to a transient operating point, and the placement run alone took more than 37 minutes of CPU. The buffer's own benches and a deck of bias, DCO, buffer and MMD converge at ff, so the failure needs the rest of the loop deck, and it is open. The rows lock_typical, loop_ratio, loop_sign and power are therefore listed in `signoff/pending`. An earlier run of the loop bench at tt (`signoff sim signoff/eurilo.toml loop --corner tt -j 1`, with the DCO before its low-threshold pair and a placement run without the TDC) held 22 cycles in lock at the end of 32, with no ratio or sign errors and 12.65 mW, so the settled DCO does lock at tt once the reference is placed; that run is not this release's design and is given only to show it. Phase noise and random jitter are not given here. The transient has no device noise, so the rms codes above are quantization and residual errors, not random jitter.

### Crossed corners

The shortest bench of each block was also run at the crossings of the specification's ranges (slow and cold, fast and hot at 1.71 V). Each case that once failed is kept as a row of `signoff/eurilo.toml` or listed in `signoff/pending`. The DCO, settling and buffer cases at the crossings are rows and come from the CI run named above. The buffer at the hot fast crossing comes from a single run of the buf bench (`--corner ff --at temp=125 --at vdd=1.71`) on the committed buffer, and the DTC cases from the previous release's runs, because the DTC has not changed since.

| Block | Case | Result |
|---|---|---|
| DCO | ss, −40 °C | f_min 2.753 GHz, f_max 3.253 GHz, overlap 36.1%, coarse settling 28.5 ns, fine 9.0 ns (rows) |
| DCO | ff, 125 °C, 1.71 V | f_min 2.711 GHz, f_max 3.040 GHz, overlap 69.2%, coarse settling 17.9 ns, fine 7.4 ns (rows) |
| DCO | tt, −40 °C and 125 °C | coarse settling 22.1 and 21.4 ns, fine 8.1 and 7.9 ns (rows) |
| DCO | ss, −40 °C, cap low | first missed f_min at 2.891 GHz, mended by more fixed capacitance; not rerun with the lvt pair |
| Buffer | ss, −40 °C | toggles at 3.243 GHz, duty 49.2% (row buffer_slow_cold) |
| Buffer | ff, 125 °C, 1.71 V | duty 52.7% |
| DTC | ss, −40 °C | full scale 1044.9 ps, INL 3.2 ps over all codes and 0.58 ps over the codes used |
| DTC | ff, 125 °C, 1.71 V | full scale 517.4 ps, INL 0.41 ps |

The DCO's oscillation first died at ss and −40 °C in the lowest band, where the thresholds of a regular PMOS and NMOS pair nearly fill the 1.71 V supply. The PMOS pair is now low-threshold, and the dco bench checks that the swing of every band run is still growing or steady at its end, so a dying tank fails there.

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
| `benches/` | ngspice decks of the block benches (dco, dco_settle, dtc, tdc, mmd, buf) and the behavioural loop |
| `rtl/` | loop logic: modulator, DTC code path, TDC capture, loop filter, DCO code registers |
| `model/` | coefficient script, loop bench, sizing tables, co-simulation wrapper, behavioural models |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review table and one note for each design failure met |

## Loop coefficients

`model/coefficients.py` computes α and β from the closed form of Introduction to System Modeling and Verification of Digital Phase-Locked Loop (translated title), Section II.1, equations (7) to (9). For an 8 ps TDC step, 150 kHz per fine code, N = 29.5 and a 2 MHz bandwidth at ζ = 1 it gives α = 1.593 and β = 0.0403. The loop bench computes them again at each corner from the TDC step and fine gain that it measures.

## Bench CPU time

Every ngspice run uses one thread, so the wall time of one bench run is its CPU time. The figures below are the wall times of each run inside the CI run named in the results, with up to eight runs sharing the 8-core machine.

| Bench | CPU per run | Runs in CI | Note |
|---|---|---|---|
| dco | 5.0 to 6.5 min | 5 | band runs over the coarse and fine codes, and two settled runs at the band ends |
| dco_settle | 3.0 to 4.0 min | 7 | one transient: power-up, a fine step and the largest coarse step each way |
| dtc | 2.7 to 3.0 min | 8 | one transient through all 128 codes |
| tdc | 8.7 to 9.8 min | 8 | about 75 conversions at the tight charge tolerance that the tap nodes need |
| mmd | 9.6 to 10.5 min | 3 | 18 output periods over all 16 ratios |
| buf | 0.4 to 0.9 min | 4 | |
| loop | 19 min at tt to the placement check, 34 min at ss, over 45 at ff | 3 | parallel gain runs, one placement run of the whole deck, then the loop |

The dco, dco_settle and mmd benches take longer than the 1 to 3 minutes that the plan allows each block bench, and the ss loop run takes longer than its 20 minutes. In the run on commit 383c1a6 every bench but the ff loop had finished 46 minutes after `.ci/run` started, including the build and the tests. The ff loop is stopped by the bench's 45-minute limit, so a whole run of this release is expected to take about 52 minutes; no whole run of the final commit was timed before it was cut. The loop bench prints its own CPU time as cpu_seconds, and its cost is broken down in the notes on the loop's CPU time.
