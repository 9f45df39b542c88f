# Buffer redesign for the cold slow corner and the operating point

The first buffer drove a PMOS CML pair straight from the tank, restored the CML swing with self-biased inverters and held cp and cn complementary with a cross-coupled pair. Its outputs stalled at ss and -40 °C (buf-cold-slow-crossing.md), and its operating point failed at ff inside the whole loop deck (loop-cpu-time.md). Three causes were found in the schematic.

- The pair gates followed the tank common mode, which falls to 0.66 V at ss and -40 °C, so the pair starved near each zero crossing.
- The self-biased inverters were pfet_01v8 and nfet_01v8 at L = 0.15 µm. At ss and -40 °C a pfet_01v8 carries 0.5 µA/µm at |VGS| = vdd/2 (operating point of one device at 1.71 V), so an inverter held at its threshold has almost no gain at 3 GHz. Even with a CML swing of 0.75 V and an NMOS pair, the second inverter stayed between 0.3 and 1.3 V.
- At the operating point every inverter after the AC coupling sits at its threshold. The cross-coupled pair then gave several DC solutions, and Newton, gmin and source stepping all failed at ss and -40 °C in the buffer bench with the pair kept (singular matrix on an). With the pair removed, the operating point still failed at tt and -40 °C whenever clk_div rested high, because the MMD then had no single DC state.

## Design

| Stage | Devices | Purpose |
|---|---|---|
| Bias | lvt PMOS diode for the 100 µA sink, 4:1 PMOS mirror, NMOS diode, 1:14 NMOS tail | About 0.35 mA tail at tt |
| Input coupling | 43 fF MIM from ta and tb, bottom plate on the gate side, 26 kOhm to the gate bias | Pair gates independent of the tank common mode |
| Gate bias | xhigh_po divider at 0.7 vdd (295 kOhm) with a 133 fF MIM | Tail out of triode at 1.71 V |
| CML pair | nfet_01v8 5/0.15 µm, 3 kOhm high_po loads | |
| Output coupling | 53 fF MIM, bottom plate on the CML side | |
| First inverter | pfet_01v8_lvt 3/0.35 over nfet_01v8_lvt 1/0.15, 37 kOhm feedback | Self-biased at its threshold, with gain at every corner |
| Second inverter | lvt, 4.5/0.35 over 1.5/0.15 | Full swing on cp and cn |
| Output drivers | 2.5/1.25 then 8/3 | 50 fF on clk_out_p and clk_out_n |
| Divider clock | lvt 5/0.35 over regular 1.5/0.15, then 10/3, and the same first inverter as a dummy on cn | clk_div for the MMD |

The cross-coupled pair on cp and cn is gone. The first inverter of the clk_div branch has an lvt pull-up over a regular pull-down, so its threshold lies above that of the lvt stages before it. At the operating point cp sits at the lvt threshold, so ep rests high and clk_div rests low at every corner, and the MMD starts from one state. This holds only while the clk_div branch keeps a higher threshold than the second inverter, so keep that ordering when either is resized. The raised threshold shortens the high phase of clk_div, which the 10/3 driver makes up for. Skewing the second inverter instead (Wn from 1 to 1.4 µm) also gave a clean operating point, but moved the duty cycle of clk_out_p to 34.8% at ss.

The output drivers are ratioed Wp = 2.7 Wn. With Wp = 2 Wn the duty cycle read 47.4% at ss.

A version with a 1:12 tail and 4 kOhm loads took 0.1 mW less at ff, but at ss (125 °C) the bias sink gives more current and the loads are higher, so the pair sat in triode with its outputs between 0.54 and 1.44 V. In a copy of the buf bench run with the committed DCO, clk_div then had a 31.5% duty cycle and reached only 1.43 V, and `signoff sim signoff/eurilo.toml mmd --corner ss` counted up to 49 clk periods where 31 were commanded. The 1:14 tail with 3 kOhm loads is kept.

## Loading of the tank

The load on ta and tb was measured with the buffer alone, driven by sinusoids at 3.1 GHz with the tank's swing (0.70 V amplitude about 0.74 V at tt, 0.585 V about 0.66 V at ss and -40 °C, 0.75 V about 0.76 V at ff), as the fundamental of the source current. The kit's MIM model has no bottom plate, so the estimated 6 fF on each gate node is included.

| Corner | First buffer | New buffer | Resistive part, new |
|---|---|---|---|
| tt | 10.8 fF | 12.9 fF | 30 µS |
| ss, -40 °C | 10.4 fF | 13.0 fF | 27 µS |
| ff | 10.9 fF | 12.5 fF | 30 µS |

The new buffer adds 1.6 to 2.6 fF a side. The resistive part comes from the gate bias resistor behind the coupling MIM and adds about 0.4% to the coil's loss.

## Results

Figures are from the schematic, run with `signoff sim signoff/eurilo.toml buf --corner C -j 1` (and `--at temp=125 --at vdd=1.71` for the hot fast crossing), with the DCO and bias cell of the working tree at the time. Every operating point converged. ngspice needed no stepping at ss and -40 °C, dynamic gmin stepping at tt, ss and the hot fast crossing, and true gmin stepping at tt and -40 °C and at ff.

| Corner | buf.duty_pct | buf.f_ghz | buf.power_mw | Analysis time |
|---|---|---|---|---|
| tt | 51.4 | 3.116 | 4.21 | 22 s |
| tt, -40 °C | 50.8 | 3.183 | 4.07 | 24 s |
| ss | 53.5 | 3.078 | 3.44 | 28 s |
| ss, -40 °C (buffer_slow_cold) | 49.3 | 3.230 | 3.11 | 26 s |
| ff (-40 °C, 1.89 V) | 52.9 | 3.123 | 4.92 | 30 s |
| ff, 125 °C, 1.71 V | 52.7 | 3.042 | 4.28 | 25 s |

Note that the duty cycle at ss is 1.5 points inside its limit and the power at ff 0.08 mW inside the 5 mW budget, so both are the first to check after any change of the bias cell or the DCO swing.

The MMD, driven through the buffer at the DCO's highest band, was run with `signoff sim signoff/eurilo.toml mmd --corner C -j 1` on the final buffer.

| Corner | mmd.ratio_errors | mmd.retime_slack_ps | CPU |
|---|---|---|---|
| tt | 0 | 98.9 | 8.3 min |
| ss | 0 | 85.9 | 7.3 min |
| ff | 0 | 170.7 | 8.9 min |

The clk_div edges at ss (125 °C) are close to those of the first buffer. In copies of the buf bench with the committed DCO, clk_div rose in 61 ps and fell in 75 ps (20 to 80%), reached 1.63 V and had a 45.2% duty cycle, against 70 ps, 57 ps, 1.66 V and 48.9% for the first buffer.

## Operating point in the loop's context

A deck of the committed bias cell, coil, DCO and MMD with the buffer, the MMD at ratio 16, connected as model/loop_bench.py connects them for its DCO runs (coarse 12 at tt and 15 at ff, fine 128, the .ic kick on ta and tb), was run for 10 ns with a 5 ps step limit. Its operating point converged with the new buffer at tt (dynamic gmin stepping) and at ff (true gmin stepping), and clk_div and fb toggled. The old buffer also converged in this deck at ff (true gmin stepping), so the failure that loop-cpu-time.md records needs more of the loop deck than this, and the whole loop deck at ff was not run with the new buffer.

| Buffer | Corner | Newton iterations | Analysis time for 10 ns |
|---|---|---|---|
| First | tt | 7531 | 28 to 35 s |
| First | ff | 7800 | 28 s |
| New | tt | 7529 | 33 to 42 s |
| New | ff | 7899 | 31 to 36 s |

Both buffers take 2010 time points and about 3.7 Newton iterations a point at either corner, so about 3 to 4 s of CPU a simulated nanosecond in this deck. The spread in the times comes from the shared machine, not from the circuit.
