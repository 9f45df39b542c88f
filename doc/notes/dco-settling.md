# DCO settling after code changes and power-up

After a coarse or a fine code change the DCO must be within 50 kHz of its final frequency within 30 ns. Three parts of the circuit set how fast it gets there:

| Part | What moves | Time constant at tt |
|---|---|---|
| Fine control lines | driven by inverter chains | under 1 ns |
| Coarse switch nodes | an off bit's nodes charge to vdd through its resistors, an on bit's are held at vss | 2 to 4 ns |
| Tail gate | the diode node with its 1.6 pF MIM and 2.3 pF of tail gate | about 8 ns |

After power-up the bias cell, the diode node and the oscillation amplitude come up in turn, which takes 88 to 130 ns over the corners in the table below. The sequencer must wait for the power-up figure of the corner before band search, and the transistor loop must start from a DCO that has had that long.

## Cause of the drift in the first loop

The tail gate sat behind a 47 kΩ resistor that filtered the second harmonic coupled from vtp through Cgd. The resistor isolated both the filter MIM and the 2.3 pF of tail gate, so the gate came up from power-up with a time constant of about 200 ns, and the frequency followed it at 0.40 MHz/mV. The first whole transistor loop at tt (ratio 29.37, coarse 12, fine preset 155) drifted because of it. The DCO alone at those codes ran at 2935.6 MHz 3 to 10 ns after start and at 2940.3 MHz 390 to 400 ns after start, still rising, a change of 4.6 MHz (about 42 fine codes) that the 12 ns gain runs never saw.

The coarse bank had slow poles as well. An off bit's nodes were pulled up through 47 kΩ (bits 0 to 2) and 23 and 12 kΩ (bits 3 and 4), which gave bit 4 a time constant of about 8 to 20 ns, and an on bit's nodes were discharged through the same resistors and pumped below vss by the junctions. In scratch transients at tt, coarse 31 to 0 took about 50 ns to come within 50 kHz, and coarse 12 to 31 crept by about 2 MHz over 60 ns.

## Fix

- The MIM now sits directly on the diode node, and the tail gate is that node. Its time constant is set by the diode's 1/gm (about 2 kΩ). The rectified second harmonic stays small, and in a scratch transient at tt the gate moved by less than 0.2 mV between the codes tried.
- The coarse resistors are about 27 kΩ per unit (wider kit resistors for the larger bits), and NMOS pull-downs gated by the code hold an on bit's nodes at vss. The coarseb inverters are scaled with the bit. With every bit off the resistors add about 8% to the tank loss, against about 1.5% before.
- The bank inverter takes a `units` parameter, because `m=` on a subcircuit of our own is ignored by the present ngspice set-up, as are `m=` and `mult=` on a kit resistor. The fine-line drivers were simulated as single inverters before this change.

Note that the tail runs near its knee, so its Cgd is large. When the oscillation starts, vtp drops and pulls the gate down by several mV, which recovers with the 8 ns time constant. The dco band runs start each code from its operating point and read 1.2 to 3 ns after the kick, so they are offset by a few MHz. The dco bench therefore uses the band runs only for differences (overlaps and steps), where neighbouring codes share the offset, and takes f_min and f_max from two 36 ns runs at the band extremes. It prints the offset of the band runs at both extremes (`start_offset_top_khz`, `start_offset_bottom_khz`).

## Coarse step at ff, 125 °C and 1.71 V

With the first PMOS pair (pfet_01v8) the step from coarse 31 to coarse 0 settled in 32.1 ns at this crossing, against 30. The coarse switch nodes were suspected, but the step settled in 15.6 ns once the pair was made low-threshold for the cold start at ss (see dco-cold-start.md), with the pull-ups unchanged. The final bench, with its longer windows, reads 17.9 ns. The likely reason is that the low-threshold pair leaves the tail more headroom, so the tail sits further from its knee and its current moves less when the amplitude changes between the band extremes. No run isolated this.

At ss and −40 °C a scratch transient from coarse 31, fine 255 to coarse 0, fine 0 (`/tmp/dco2_runs/dbg/step_ss.sp`, ideal code sources, schematic) shows the switch nodes rising to vdd with a time constant of about 2.9 ns, and the frequency following them. The tail gate moved by less than 0.2 mV.

## Measuring settling

The dco_settle bench (benches/dco_settle.sp) runs one transient: power-up at coarse 0 and fine 0, a fine step of 128 codes, coarse 0 to 31 with fine 128 to 255, and back to coarse 0 with fine 0. It prints `powerup_ns`, `fine_ns` and `coarse_ns` (the larger of `coarse_up_ns` and `coarse_down_ns`). Frequency is averaged over windows of 20 periods from interval measurements, because a crossing time read alone keeps only seven digits. A step has settled at the end of the last window more than 50 kHz from the mean of the last 30 periods of its segment whose neighbour 0.5 ns earlier is out as well. Power-up is judged against the last segment, which ends at the same codes. The tank is kicked 40 and 80 ns after enable, because ss at −40 °C has no tail current yet at the first kick. A segment whose peak differential swing at its end is under 0.3 V has no final frequency, so a stopped tank leaves its figures unprinted and the bench fails.

Windows of 10 periods were used first. At ss and −40 °C they scattered by a few kHz, but the last window of the final segment read 65 kHz off because one crossing came 0.2 ps early, 1.4 ns before the end of the run, which made the coarse step read 43.9 ns. The windows are now 20 periods long and the run goes on 2 ns past the last segment. Even so, at ff one window in the fine segment read 70 kHz off from a crossing 0.15 ps early, while the windows on both sides agreed within 1 kHz, and the fine step read 26.3 ns. A real error lasts over many overlapping windows, so a lone window out of tolerance is now skipped, and the bench prints how many it skipped (`lone_windows`).

Until the project's configuration has a dco_settle bench, you run it from a copy of the configuration that adds one, for example `signoff sim /tmp/dco2.toml dco_settle --corner ss --at temp=-40 -j 1`. Note that `--corner tt` alone also runs the dco bench at −40 °C because of the crossing rows, so the single corner is named with `--at temp=27 --at vdd=1.8`.

## Results

All figures come from the schematic, from the dco_settle bench (benches/dco_settle.sp) run with `signoff sim /tmp/dco2.toml dco_settle -j 1` and the options given, where /tmp/dco2.toml is a copy of signoff/eurilo.toml with absolute paths and the dco_settle bench added. Times are in ns. The last segment's settled frequencies (`f_low_ghz`, `f_high_ghz`) are in GHz. CPU is the user time of the run, and every run found at most one lone window.

| Corner | Options | Power-up | Fine step | Coarse 0 to 31 | Coarse 31 to 0 | f_low | f_high | Lone windows | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | `--corner tt --at temp=27 --at vdd=1.8` | 102.2 | 8.3 | 13.2 | 21.7 | 2.7233 | 3.1166 | 0 | 3 min 27 s |
| tt, −40 °C | `--corner tt --at temp=-40` | 99.1 | 8.1 | 14.1 | 22.1 | 2.7774 | 3.1828 | 0 | 3 min 50 s |
| tt, 125 °C | `--corner tt --at temp=125` | 102.9 | 7.9 | 12.3 | 21.4 | 2.6754 | 3.0575 | 0 | 3 min 27 s |
| ss | `--corner ss --at temp=125 --at vdd=1.71` | 121.3 | 8.3 | 16.5 | 26.8 | 2.6414 | 3.0979 | 0 | 3 min 26 s |
| ff | `--corner ff --at temp=-40 --at vdd=1.89` | 90.8 | 7.8 | 12.6 | 17.8 | 2.7736 | 3.1111 | 1 | 3 min 36 s |
| ss, −40 °C | `--corner ss --at temp=-40` | 130.0 | 9.0 | 18.1 | 28.5 | 2.7527 | 3.2530 | 0 | 3 min 23 s |
| ff, 125 °C, 1.71 V | `--corner ff --at temp=125 --at vdd=1.71` | 87.9 | 7.4 | 10.7 | 17.9 | 2.7106 | 3.0403 | 0 | 3 min 31 s |

Every settling time meets 30 ns. The thinnest is coarse 31 to 0 at ss and −40 °C (28.5 ns), where a scratch step run showed the switch nodes charging to vdd with a time constant of about 2.9 ns. Power-up takes 88 to 130 ns, so the sequencer should wait at least 150 ns before band search.

The bench costs 3.4 to 3.8 minutes of CPU a corner, against 1 to 3. Most of it is the 160 ns power-up segment, which has to cover the bias cell at ss and −40 °C, at the 6 ps step that the oscillation needs. The dco bench, without the settling run, costs 3.8 to 4.6 minutes (see dco-cold-start.md), down from 8 to 9.
