# Event-driven loop model

The event-driven loop runs the logic of `rtl/` (top `eurilo_logic`), Verilated, inside C++ models of the analog blocks. Time is a double in seconds, and the logic is evaluated at every edge of its inputs in the order in which the edges occur. A run of 10000 reference cycles takes about 0.1 s of CPU, so the long cases (cold start, calibration, retunes, supply moves) run here rather than in ngspice. The logic bench closes its loop with this model, and the model bench will drive it with its own corner fits.

You build it with `make event`, which writes `build/event/eurilo_event` and the block probe `build/event/eurilo_probe`. A run takes one case file:

```
build/event/eurilo_event tests/cases/logic/cold_29p5.case --out /tmp/run
```

The fits are read from `model/fits/` unless `--fits DIR` names another folder. The run writes `NAME.csv` (one row a reference cycle), `NAME.summary` and `NAME.events` into the output folder, and it exits with 2 on an input it cannot read.

## Block models

| Block | Model |
|---|---|
| Reference | 100 MHz rising edges with seeded Gaussian jitter, an optional sinusoidal phase modulation and phase steps. The falling edge is at mid-period without jitter. |
| DTC | delay = factor × (offset + step × code + INL(code)). The INL is the fit's table, or a parabola or S shape of a given peak. |
| PFD | tri-state: the DTC edge sets UP, fb sets DN, and both clear after the reset delay. Edges during the reset are lost. A side that is already set ignores further edges, so UP stays set while fb is held. |
| TDC | the interval fb − DTC edge against 16 thresholds a side. sign is 1 when fb is late, q is the thermometer, and done rises a fixed delay after the later edge. |
| DCO | the band table at fine 0 and 255 with a linear fine code between them, times a supply factor. The frequency is the target plus three first-order parts (coarse, fine and power-up), each with its own time constant, and the phase is their exact integral. The DCO is stopped while bias_en is low or while a case halts it, and starts after a delay with the power-up offset. |
| Prescaler | counts DCO edges while prescaler_en is high. mon_clk starts low and toggles every 16 DCO edges, so its first rising edge comes 16 DCO edges after the enable and the next ones every 32. It has no delay of its own. A case can stop it alone (a stuck prescaler or buffer), and it also stops with the DCO. |
| MMD | counts DCO edges. The ratio 16 + p is read 8 DCO edges after each fb edge, so a p written at an fb edge sets the period that starts there. fb rises a fixed retiming delay after the last DCO edge of the period, so it carries no ratio-dependent delay. sync holds fb low, and the count restarts from the last DCO edge before its release. |

The Verilated model starts every flip-flop at 1 (built with `--x-initial unique`, started with `randReset(1)`), and the harness drives rst_n high, then low at time zero. With Verilator's default of 0, an internal reset such as the output of the fb reset synchronizer starts low and never falls, so the flip-flops behind it skip their asynchronous reset (the fine code read 0 instead of 128 until the first fb edges).

Within a reference cycle the events come in time order: rising reference edge, DTC output, fb edge, done, falling reference edge. Register writes are set up just before a rising edge and removed after it. STATUS, GAIN and FINE are read combinationally at the end of each cycle, with no write pending.

## Corner fits

`model/fits/tt.json`, `ss.json` and `ff.json` hold the parameters in seconds and hertz. Until the model bench fits them, they come from the schematic block benches of one CI run, and each file says so in its `source` field.

| Parameter | tt | ss | ff |
|---|---|---|---|
| DCO f_min to f_max (GHz) | 2.723 to 3.117 | 2.641 to 3.098 | 2.774 to 3.111 |
| Fine gain at band 16 (kHz a code) | −103 | −119 | −104 |
| Coarse, fine and power-up time constants (ns) | 2.42, 1.42, 40.3 | 2.94, 1.41, 36.6 | 2.01, 1.35, 23.4 |
| DTC step (ps), full scale / 127 | 5.495 | 9.137 | 3.362 |
| TDC step (ps), uniform | 8.57 | 12.5 | 6.8 |
| TDC done delay (ns) | 2.23 | 2.89 | 1.71 |

The time constants are the measured settling times to 50 kHz divided by ln(step / 50 kHz). The DTC offset (300 ps), the MMD retiming delay (60 ps) and the PFD reset delay (150 ps) are planning values. A constant offset in any of them only moves the phase at which the loop settles.

## Case files

A case file has one `key = value` a line, and `#` starts a comment. Unknown keys stop the run.

| Key | Value |
|---|---|
| fit | corner name (`tt`) or a JSON path |
| cycles | reference cycles to run |
| seed, jitter_ps | jitter seed and rms |
| period_ns | reference period (default 10) |
| reset_cycles | cycles with rst_n low (default 4) |
| dtc_full_scale_ps | DTC step from a full scale, for cases that shorten the DTC |
| dtc_inl | `table`, `none`, `parabola PEAK_PS` or `s PEAK_PS` |
| tdc_step_ps | uniform TDC thresholds with this step |
| ref_modulation | `AMPLITUDE_PS FREQUENCY_HZ`, sinusoidal phase modulation of the reference |
| write | `WHEN REGISTER VALUE`, one register write a cycle in file order |
| move | `WHEN WHAT [VALUE]` with WHAT one of `dco_factor`, `dtc_factor` (offset, step and INL together), `ref_step_ps`, `dco_halt`, `dco_run`, `prescaler_halt`, `prescaler_run` |
| expect | a pass criterion, read by the logic bench only |

WHEN is a cycle number or a STATUS state with an offset, for example `LOCKED+300`, which is 300 cycles after the first cycle that ended in LOCKED. A trigger that never fires is counted as `unfired` in the summary.

## Trace

| Column | Meaning |
|---|---|
| cycle, time_s | reference cycle and the time of its rising edge |
| phase_error_ps | interval of the cycle's conversion, fb minus DTC edge (empty when there was none) |
| tdc_code | sign × (2 count + 1), in half steps |
| code | DTC code used at the cycle's rising edge |
| fine, coarse, p, sync, locked | logic outputs at the end of the cycle |
| status, gain, fine_read | STATUS, GAIN and FINE read over the register port at the end of the cycle |
| dco_hz | DCO frequency at the end of the cycle |
| monitor, moncount, tdcmean, tdcrms | MONCTRL, MONCOUNT, TDCMEAN (signed) and TDCRMS read at the end of the cycle |

## Tests

`python3 -m pytest tests/test_event_model.py` builds the probe with g++ and checks the block models against known answers: the MMD period count for ratios that change right after each fb edge, the restart by sync, the DTC delay at codes 0 and 127, TDC counts around the thresholds with both signs, the DCO at 1/e of a step after one time constant, the phase against a numerical integral of the frequency, seeded jitter and a halted DCO. Damaged fits and case files must fail. `tests/test_monitor.py` checks the prescaler with the same probe: 32 DCO periods between rising edges at three codes, the first rising edge 15 to 16 DCO periods after the enable, no edge while disabled or halted.

## Limits

The model has no DCO phase noise, no TDC mismatch between thresholds unless the fit gives a threshold table, and no supply dependence beyond the two factors that a case moves. The DCO follows its codes the instant the logic changes them, without driver delay.
