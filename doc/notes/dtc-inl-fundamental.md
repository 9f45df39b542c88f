# DTC INL fundamental

In lock the DTC code follows the modulator's residue r, which runs from 0 to 1 over one DCO period, through code = r × T_dco / step. Only the codes from 0 to about T_dco / step are used, and the sign-LMS calibration sets the gain word (256 × T_dco / step) to the slope that fits the delays over that range. What the spur budget counts is the INL that this fit leaves, taken over one period of r. Its fundamental in phase with the gain error's sawtooth (sin 2πr) adds to the sawtooth's own εT/π, and the part in quadrature (cos 2πr) adds at right angles. The Eurilo architecture (Budgets) allows at most 0.3 ps in phase and 0.5 ps in quadrature.

## Script

benches/dtc_post.py reads dtc_delays.txt from the run folder of the dtc bench ($SIGNOFF_DIR) and prints the figures below. It runs as the bench's post script, from the line `post = "python3 benches/dtc_post.py"` in the dtc entry of the configuration. The arithmetic stays out of the deck because it needs an interpolated fit on a fine grid of r and a search for the range, which would not stay readable in the control language.

The script works on 4096 points evenly spread in r. The delay at a point is interpolated linearly between the two neighbouring codes, because the error feedback dithers between adjacent codes and the loop sees their average. A least-squares gain and offset fit against r is taken off, and the fundamentals are twice the mean of the residual times sin 2πr and cos 2πr, so they are peak amplitudes. The range is found by iteration: it starts at T_dco over the end-point step, and is set to T_dco over the fitted step until the two agree, as the calibration would leave it. The DCO frequency is 2.95 GHz unless `--frequency-ghz` gives another.

| Figure | Meaning |
|---|---|
| inl_fund_inphase_ps | Peak amplitude of the residual INL at sin 2πr, absolute value |
| inl_fund_quadrature_ps | Peak amplitude of the residual INL at cos 2πr, absolute value |
| inl_fit_ps | Peak residual INL after the fit over the range used |
| fit_codes | Codes spanned by one DCO period at the fitted step |

The script exits non-zero and prints no figure when SIGNOFF_DIR is not set, when the file is missing, when a line does not hold two numbers, when the codes are not exactly 0 to 127 in order, or when one period needs more than 127 codes.

To run it by hand on a bench run:

```
signoff sim signoff/eurilo.toml dtc --corner tt --samples 0 --out build/dtc-work/tt
SIGNOFF_DIR=build/dtc-work/tt/spec/dtc/tt python3 benches/dtc_post.py
```

## Known answers

A parabolic INL of end-point peak P over the range used, 4P r(1 − r), has 4P/π² (0.405 P) at cos 2πr and nothing at sin 2πr. Because it is symmetric about r = ½, the fit takes off only its mean, which has no fundamental, so the quadrature part stays 0.405 P. The residual peaks at 2P/3 at the ends of the range, so the fundamental is 0.608 of the peak residual. A parabola that is not zero at both ends (c r², say) carries −c/π at sin 2πr before the fit. The fit removes all of it and leaves c/π² in quadrature, where c is the curvature over the fitted range.

An S-shaped cubic of the same peak, zero at both ends and in the middle, is c (x³ − x/4) with x = r − ½ and c = 12√3 P. It has 1.01 P in phase against its end points, but the fit takes the line 0.1 c x off it and leaves c (1.5/π³ − 0.1/π) = 0.344 P in phase and nothing in quadrature. The fit also moves the range, by 0.6% for P = 1 ps at a 5 ps step.

tests/test_dtc_post.py checks both answers, a straight line (no fundamental), the one-sided parabola, and the range found for the S shape, and runs the script on a parabola, on a tt bench output and on broken files. Two deliberate bugs, each a patch in tests/cases applied to a copy of the script, must be caught by the known answers: the mean taken as the peak amplitude (every figure halved) and the in-phase and quadrature projections swapped.

## Results

The bench was run with `signoff sim signoff/eurilo.toml dtc --corner C --samples 0` on the schematic with estimated wire loads, and the script was run by hand on each run folder. Each bench run took 2.3 to 2.9 minutes of CPU.

| Figure | tt | ss | ff | Target |
|---|---|---|---|---|
| inl_fund_inphase_ps | 0.0019 | 0.0006 | 0.0037 | 0.3 |
| inl_fund_quadrature_ps | 0.056 | 0.0058 | 0.153 | 0.5 |
| inl_fit_ps | 0.102 | 0.031 | 0.265 | |
| fit_codes | 61.6 | 37.1 | 100.7 | |

Both targets are met at every corner with a wide margin. The fundamental is almost all in quadrature, as expected from the slope-dependent bow of the restoring stage (dtc-slope-bow.md), which is close to a parabola. It is largest at ff, where the range covers 101 of the 128 codes. At 2.88 and 3.02 GHz the quadrature part moves by about 5% (0.160 and 0.147 ps at ff), and the in-phase part stays below 0.004 ps.

The two crossed corners were run the same way, with `--corner ss --at temp=-40` and `--corner ff --at temp=125 --at vdd=1.71`.

| Figure | ss, -40 °C | ff, 125 °C, 1.71 V |
|---|---|---|
| inl_fund_inphase_ps | 0.018 | 0.0009 |
| inl_fund_quadrature_ps | 0.148 | 0.069 |
| inl_fit_ps | 0.363 | 0.118 |
| fit_codes | 40.9 | 83.1 |

The slow and cold crossing has the strongest bow over all 128 codes (dtc-slope-bow.md), but over its 41 codes in use it still leaves less than a third of either target.

The in-phase figures at the corners are at the bench's noise floor. The delays scatter by about 0.01 ps rms, which gives about 0.01 × √(2/N) ps on each fundamental over N codes, 0.0014 to 0.0023 ps here.

## Limits

The delays are measured on a rising code ramp, one code per reference cycle. The history effect of a large code jump (dtc-history.md) is therefore not in these figures, and it is small over the range used. The figures come from the schematic, and the same script will serve the extracted DTC once it is drawn. Mismatch samples were not run with the script.
