# Jitter noise budget

The jitter row is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the random parts are built from simulated sensitivities and small-signal device noise, and the quantization part comes from the noiseless event-driven loop. The budget runs inside the model bench at each corner (`model/noise_budget.py`, called from `benches/model_bench.py`) and prints `jitter_ps` with its parts.

## Parts

| Part | Source | Shaping |
|---|---|---|
| DCO | impulse sensitivity from 40 charge kicks in one transient, device noise from .noise at 16 bias points of the cycle | 1 − H |
| Reference | 0.5 ps rms white, the budget line of the specification, no simulation | H |
| DTC ramp | .noise of the current into the DTC's ramp node at half the supply, middle code | H |
| Quantization | event-driven loop with the reference jitter off, at NFRAC 0 and every fraction of the spur list, worst fraction | as measured |

H is the closed loop of model/coefficients.py with one cycle of latency, the α and β that the logic used in lock and the TDC gain in lock. That gain is fitted (model/lock_gain.py) to the responses that the model bench measures at each of its bandwidth fractions, and the budget keeps the fraction whose loop gives the largest total. Every part is integrated from 10 kHz to 50 MHz and the parts add in root sum of squares.

### DCO

The DCO runs at the band whose middle is nearest 2.95 GHz, fine code 128, with its bias, coil, buffer and the buffer's loads, started by a 30 mA differential kick. After 20 ns, 40 kicks of ±50 fC (pairs of opposite sign at 20 phases, four periods apart) shift its phase. A least-squares fit of the zero crossings gives each kick's phase step, and the sensitivity (rad/C) is fitted as a Fourier series in the kick's phase. The note on kick breakpoints explains why the kicks come in pairs.

For .noise, the tank voltages of 16 phases of the last cycle are forced through 1 kH inductors, and the coil is put in series with 1 F so that its DC short does not fight them. A current source across the tank refers every device's noise to the tank current. The density at the carrier is taken as the white part, and what lies above it at an offset as flicker. The white part is weighted by the square of the sensitivity at each bias point, and the flicker by the mean of the sensitivity times its own root density, which treats the flicker at all phases as one source. KLU is not used in this deck because it breaks .noise.

### DTC ramp

With the DTC's input high, the ramp node is held at half the supply through a 1 kH inductor and the current into it is read from .noise. The white level is the lowest of the spectrum (above about 2 GHz the node capacitance raises the referred current again). The white noise is integrated over the ramp, σ = √(S·t/2)/I, and flicker moves the ramp current, so it moves the delay by t·δI/I. The ramp time t is taken as the whole DTC delay at code 64, which is an upper bound because it includes the input buffer and the restoring stage.

## Results

The figures come from `signoff sim signoff/eurilo.toml model --corner CORNER --out build/signoff/noise_model_CORNER`, run once at each corner on the schematic cells. All of them are estimates.

| Corner | DCO L(1 MHz), free running | DCO | Reference | DTC ramp | Quantization (worst fraction) | Total |
|---|---|---|---|---|---|---|
| tt | −124.9 dBc/Hz | 0.045 ps | 0.138 ps | 0.241 ps | 0.844 ps (29 + 8 LSB) | 0.89 ps |
| ss | −123.4 dBc/Hz | 0.052 ps | 0.145 ps | 0.451 ps | 1.101 ps (29 + 7 LSB) | 1.20 ps |
| ff | −124.5 dBc/Hz | 0.046 ps | 0.142 ps | 0.138 ps | 0.874 ps (29 + 8 LSB) | 0.90 ps |

The worst corner is ss at 1.20 ps, against the specification's 2.0 ps and its 1.5 ps stretch. The loop that gives the largest total is 30 − 3 LSB at tt and ss and 29 + 1 LSB at ff, the widest in lock at each corner (2.51, 2.80 and 2.65 MHz by the linear fit). The budget adds 82, 87 and 97 s of ngspice CPU at tt, ss and ff (the sensitivity transient takes 79 to 89 s of it) and about 10 s for the 15 event-driven runs. Those runs were made while the machine was loaded, so the block fits of the same runs also took longer than usual (fit_dco 199 s at tt).

Quantization dominates at every corner, and it is largest a few LSB from an integer. At NFRAC 0 it read 0.515 ps at tt, 0.595 ps at ss and 0.215 ps at ff, so the dither keeps the integer case from wandering. At 29 + 8 LSB at tt, a rerun of the same case with its trace kept (tt fit of the run above) shows a −43.2 dBc tone at 769 kHz, the 63rd harmonic of the 12.2 kHz fractional pattern, which accounts for about 0.54 ps of the 0.84 ps. The DCO itself contributes little, because the loop removes its noise below about 2 MHz and it is about 12 dB below the −112 dBc/Hz planned at 1 MHz.

## Plots

The model bench writes `noise_budget.json` next to its fit. To redraw the plots of doc/plots (phase noise by source at the worst corner, and the DCO tuning of each fit), pass the files of the three corners:

```
python3 model/plots.py --budget build/signoff/noise_model_*/spec/model/*/noise_budget.json \
    --fit build/signoff/noise_model_*/spec/model/*/model_fit.json
```

To read the phase noise of a record of your own, give `model/phase_noise.py` a file of edge times (or a time error with `--kind phase --rate HZ`). It prints L(f) at each decade with the bin width and window, the integrated jitter over `--band` and the largest spur.

## Limits

- The TDC, PFD, MMD retiming and buffer add no random noise here. Their thermal noise is not simulated.
- The DCO runs at one band and one fine code, and the noise at the carrier stands for the white noise near every harmonic.
- The mean of the DCO sensitivity is only resolved to a few 1e-4 rad/pC (note on kick breakpoints), so the flicker part of the DCO is the least certain.
- The DTC runs at code 64 only. The reference's own 0.5 ps is assumed, not simulated.
- The quantization runs have no reference jitter, so their loop sits at a different TDC gain than the loop that shapes the random parts.
