# Model bench

The model bench fits the block models at its signoff corner and runs the event-driven loop with that fit for three rows of the specification: the closed-loop bandwidth, the cold-start lock time and the worst fractional spur. It is `benches/model_bench.py`, a command bench with every analog block in its cell list, and it writes everything into `$SIGNOFF_DIR`.

A run goes through these steps:

1. `make event` builds the Verilated loop (`--build DIR` builds it elsewhere).
2. `model/fit_blocks.py` measures the DCO, TDC, DTC and MMD through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and fits them. The fit is written to `model_fit.json` and the raw measurements to `model_measurements.json`.
3. Two short DTC decks (codes 0 and 127) at the corner's supply and 5 % towards the middle of the supply range give the DTC factor of the supply move.
4. About 180 cases of the event-driven model run two at a time. Case files go to `cases/`, summaries and events to `runs/`, and the per-run results to `model_results.json`. The phase traces are deleted once they are read (`--keep-traces` keeps them).

The bench prints one line for each fraction and then these figures:

| Figure | Meaning |
|---|---|
| bandwidth_mhz | the fraction's bandwidth furthest outside 1.3 to 3.0 MHz (largest of 1.3/B and B/3.0) |
| lock_time_us | the longest lock time over fractions and seeds |
| spur_dbc | the highest fractional spur |
| dtc_supply_factor | measured DTC full-scale ratio of the supply move |
| spice_cpu_seconds, cpu_seconds, wall_seconds | CPU of the ngspice runs, CPU of the whole bench including its children, wall time |

It exits with 1 when a deck, a fit, a build, a case or a trace fails, when a bandwidth or spur run is not locked over its whole window, or when any fraction of a row is left without a figure. The figures that could be measured are still printed, each the worst of the fractions that have one.

To run it by hand, copy `header.spice` and `cells.spice` of a signoff run into a folder and set the variables yourself:

```
export SIGNOFF_DIR=/tmp/modelbench/tt SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8
export SIGNOFF_HEADER=$SIGNOFF_DIR/header.spice SIGNOFF_NETLIST=$SIGNOFF_DIR/cells.spice
python3 benches/model_bench.py
```

Give the run the same ngspice start-up file that signoff writes (through `SPICE_USERINIT_DIR`, with `set ngbehavior=hsa` and `set numdgt=10` among its lines). Without it the DTC at ff read about 180 ps slower and its fit stopped on a held-out code.

`--fit FILE` skips the block measurement and uses a fit you already have, which is useful while you work on the cases. The log then says that the blocks were not measured.

## Phase of the output

Every case runs with 0.5 ps rms of seeded reference jitter and writes a phase trace (case key `phase_trace = on`). At each reference rising edge the trace holds the edge's offset from its ideal time and the DCO phase in periods. The output phase error in DCO periods is

```
p[k] = f0 × offset[k] − (phase[k] − N × (k + 1))
```

with N = NINT + NFRAC/65536 and f0 = N × 100 MHz. The first term takes the reference edge's own offset back out, because the DCO is sampled at that edge and not at its ideal time. A positive p is a late output.

## Bandwidth

The reference carries a sinusoidal phase modulation of 0.5 ps peak (`ref_modulation`) at 0.5, 1, 1.5, 2, 2.5, 3, 3.5, 4, 5, 6, 8 and 12 MHz, one frequency a run, with two seeds each. The response is the ratio of the output phase to the reference offset at the modulation frequency over a Hann window of 24000 cycles, which starts at cycle 6000 and holds a whole number of modulation periods. A run must have been locked for 2000 cycles when the window opens and stay locked through it. The two seeds are averaged as complex numbers. The bandwidth is the first −3 dB crossing going up in frequency, interpolated in dB against the logarithm of frequency. α and β are whatever the logic set after calibration, and the log prints their range as read from ALPHAUSED and BETAUSED.

| Fraction | Why |
|---|---|
| 29.000, 30.000 | integer, the DTC dither alone spreads the TDC input |
| NFRAC 1 and 8 above 29, 3 LSB below 30 | near-integer |
| 29.5 | wideband |

The amplitude must be small against the spread of the phase error at the TDC (about 3 ps rms in lock). At 1 to 2 ps the response at 29.5 depends on the seed (dips of 10 dB at 2.5 or 3 MHz in some seeds), and at 4 ps and above the loop is compressed and reads a lower bandwidth. With 20 ps at 29.37 and the planning tt fit the TDC is linear at 1/step, and the response agrees within 0.2 dB with the linear loop with a latency of two cycles, which checks the sign and scale of the measurement.

## Lock time

Cold starts at 28.8, 29.5 and 30.2 and at the top (fine 0) and bottom (fine 255) edge of the band whose middle is nearest 2.95 GHz in the corner's fit, three seeds each, 6000 cycles. The lock time runs from the write of ENABLE to the first cycle with STATUS[4] set, less the cycles with STATE at CALIBRATE.

## Spurs

| Fractions | As calibrated | Supply moved after lock |
|---|---|---|
| 29.001, 29.999, 30.0005 (NFRAC 66, 65470 and 33) | yes | 29.999 and 30.0005 |
| NFRAC 13117 above 29 | yes | |
| 1 to 8 LSB above 29 | yes | NFRAC 8 |
| 0.5 + 7 LSB, 29.37 | yes | 29.37 |

The spur is taken from the output phase over the last M cycles of a run. The fraction's pattern repeats every P = 65536/gcd(NFRAC, 65536) cycles, and M is the smallest power of two of at least 32768 cycles and 4 P. Every harmonic of the pattern then sits exactly on a bin, the lowest of them at bin 4 or above, so a Hann window leaves no leakage between harmonics and keeps the slow wander near zero frequency off them. A straight line is removed first. The worst spur is the largest amplitude a among the bins at multiples of M/P, in dBc of each fraction's own carrier:

```
spur = 20 log10(π a)        a in DCO periods
```

so 1 ps at 2.95 GHz reads −40.7 dBc. The window starts at cycle 8000 (at least 5600 cycles after lock at every corner), or at cycle 40000 when the supply moves, which happens 500 cycles after lock. The log gives the frequency of the worst tone and the mean gain word in the window against the word that cancels the residue exactly. A run that drops lock in its window has no spur figure, because its output phase no longer describes a locked loop, and the bench fails.

The supply moves by 5 % towards the middle of the supply range (down at tt and ff, up at ss). The DTC factor is measured by the two extra DTC decks. Frequency pushing of the DCO has not been measured, so its move is a planning value of 3 MHz at 2.95 GHz (0.102 %), down for a step down.

## Circuit fault

A patch that gives the load capacitors of DTC bits 1 and 2 each other's unit count. The block fit then reads a DTC INL of 13.4 ps peak at tt instead of 0.75 ps. In a first hand run at tt the spurs moved from between -49.6 and -66.2 dBc to between -21.4 and -35.8 dBc, but the spur row already misses at ff and cannot judge a fault. The jitter row can: with the patch, `signoff sim signoff/eurilo.toml model --corner tt` on a patched copy read 8.66 ps against 0.88 ps without it (limit 2.0 ps), and at ff the bench stopped in the noise budget because the loop at 29 + 8 LSB had no response at 1.5 MHz. Planted with `fails = "spec:jitter"`, it was not caught in the clean-clone CI run of commit dddab35: the faulted model bench stopped in its noise budget at ss (the loop at 30.000 has no response at 8 MHz) and at ff, and signoff takes a row that gives no value at some corner as an error rather than a catch. It is not planted now, and the circuit fault that must move a model row is listed in `signoff/pending`.

Two other slips were tried and not planted. Swapping the PFD outputs or two TDC arbiter outputs stops the block fit at its sign or thermometer checks, which is no catch. A 5 fF wire estimate in place of 0.5 fF on the TDC arbiter's start grant shifts every TDC threshold up by about 10 ps and raised the jitter at tt only from 0.88 to 1.58 ps.

## Event model keys

The bench uses two case keys of the event-driven model and two summary lines that its other users do not need.

| Key or line | Meaning |
|---|---|
| `cycle_trace = off` | leaves out `NAME.csv` (default `on`) |
| `phase_trace = on` | writes `NAME.phase` with one row a cycle: cycle, ref_offset_ps (the rising edge's offset from (cycle + 1) × period), dco_cycles (the DCO phase at that edge, taken before any code change or move there), STATUS and GAIN |
| `final_alpha_used`, `final_beta_used` | ALPHAUSED and BETAUSED read at the end of the run, in the summary |

## Limits

The figures carry the limits of the event-driven model (see the note on that model): no DCO phase noise, no TDC mismatch beyond the fitted thresholds, and no supply dependence beyond the two factors. The 0.5 ps of reference jitter is an assumed figure, not a measured one. The bench does not print the jitter or the monitor rows.
