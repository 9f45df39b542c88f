# DCO start-up at the slow corner when cold

The DCO must start and keep oscillating in every band at every corner. At ss, −40 °C and 1.71 V it did not. In the settling run the oscillation survived power-up and the fine step, stopped at the step to coarse 31 with fine 255 (the lowest band) and never started again.

## Cause

The cross-coupled stack had too little headroom. With the PMOS pair on pfet_01v8 (l=0.15) the two thresholds at that corner nearly filled the supply. A scratch transient at coarse 31 and fine 255 (`/tmp/dco2_runs/dbg/c31.sp`, ss models at −40 °C and 1.71 V, schematic) showed the tail driven fully on with vtp at 1.697 V and only 0.35 mA through the pair, against about 3.7 mA at tt. The pair's small-signal conductance was then far below the tank loss, which is largest in the lowest band. Only a large swing could keep the pair switching, so power-up at coarse 0 survived after a kick, while a ring kicked to 0.93 V peak at coarse 31 decayed to nothing within about 10 ns. The coarse pull-downs were not the cause, because a copy without them stopped in the same way.

The band runs of the dco bench could not show this. They read the frequency 1.2 to 3 ns after a 30 mA kick, and their 0.3 V swing check passed on a ring that was still decaying.

## Fix

The PMOS pair is now pfet_01v8_lvt at l=0.35, the shortest length the device allows. In the same scratch transient the stack then takes 1.5 mA before oscillation and 2.8 mA in it, with vtp at 1.46 V, and the tank starts by itself from the residue of an earlier kick of 3 mA and holds 0.94 V peak. Making the NMOS pair low-threshold as well (nfet_01v8_lvt) gave 3.0 mA, but an NMOS change alone gave only 0.6 mA and the ring still decayed, so only the PMOS pair was changed. This keeps the current at ff near the 10 mW budget.

The longer PMOS gates add about 6% to the tank capacitance, which moved coarse 0, fine 0 at tt from 3.122 to 3.030 GHz (scratch runs at 60 ns). The fixed NMOS capacitance went from 234 to 213 fingers a side to bring the range back.

## Checking that the tank keeps oscillating

The dco bench now kicks each band run with 15 mA instead of 30 mA, so the swing starts below its final value, and compares the peak-to-peak swing of the last timed period with the first. It prints the least ratio over all runs as `swing_growth_min` and leaves out the band figures when it is under 1, so a tank that is decaying fails there. f_min and f_max come from two 36 ns runs at the band extremes, each of which must end with at least the swing it had 1.2 ns after the kick. The dco_settle bench treats a segment whose peak at its end is under 0.3 V as having no final frequency, so its figures are not printed.

Note that the simulator has no noise, so a stopped tank never restarts in simulation even where silicon would.

## Results

All figures come from the schematic, from the dco bench (benches/dco.sp) run with `signoff sim /tmp/dco2.toml dco -j 1` and the options given. /tmp/dco2.toml is a copy of signoff/eurilo.toml with absolute paths and a dco_settle bench added, and the dco bench in it is the project's own. Frequencies are in GHz, fine steps in kHz (mean, largest single step in the middle band, largest mean step of the bands in use), and CPU is the user time of the run.

| Corner | Options | f_min | f_max | Overlap (%) | Fine step | Power (mW) | swing_growth_min | Settled swing, lowest and highest band | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | `--corner tt --at temp=27 --at vdd=1.8` | 2.7233 | 3.1166 | 51.2 | 103.1, 110.1, 123.7 | 7.85 | 1.013 | 1.025, 1.003 | 4 min 2 s |
| ss | `--corner ss --at temp=125 --at vdd=1.71` | 2.6414 | 3.0979 | 46.6 | 118.8, 121.1, 135.5 | 6.37 | 1.024 | 1.116, 1.006 | 3 min 48 s |
| ff | `--corner ff --at temp=-40 --at vdd=1.89` | 2.7736 | 3.1111 | 56.2 | 104.4, 107.8, 116.2 | 9.73 | 1.009 | 1.015, 1.004 | 4 min 33 s |
| ss, −40 °C | `--corner ss --at temp=-40` | 2.7527 | 3.2529 | 36.1 | 97.7, 99.1, 126.4 | 5.08 | 1.015 | 1.134, 0.999 | about 3 min 50 s |
| ff, 125 °C, 1.71 V | `--corner ff --at temp=125 --at vdd=1.71` | 2.7106 | 3.0403 | 69.2 | 124.2, 126.4, 144.3 | 8.33 | 1.020 | 1.044, 1.014 | 3 min 52 s |

The ss, −40 °C run also started a second run at the same conditions (`ss_temp_-40.0_vdd_1.71`), which was stopped, so its CPU is read from the first run alone. Power is read in the middle band (coarse 16, fine 128) only. At ff it is 9.73 mW against the 10 mW budget, so little is left. Scratch transients at ff drew 5.11 mA (9.65 mW) at coarse 31, fine 255 (`/tmp/dco2_runs/dbg/pff31.sp`) and 5.01 mA (9.46 mW) at coarse 0, fine 0 (`f0p.sp`, a variant with 200 fixed fingers a side).

At ss the band runs in the lowest band read 20 MHz (ss) and 39 MHz (ss, −40 °C) below the settled run, because the swing there is still growing 1.2 to 2.3 ns after the kick and the frequency follows it. Neighbouring bands are read at nearly the same point of their growth, so the overlaps are affected far less, but you should treat the overlap at ss and −40 °C (36.1%) as accurate to a few percent only.
