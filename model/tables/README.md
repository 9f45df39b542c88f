# Sizing tables

The tables in this folder are swept from the SKY130 models by model/sizing.py. Each corner loads the same sections of the kit's combined library that signoff loads, with the passive corner swapped in:

| Corner | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|
| tt | 1.8 V | 27 °C | nominal |
| ss | 1.71 V | 125 °C | high |
| ff | 1.89 V | −40 °C | low |

You regenerate every table with `make tables`, which runs `python3 model/sizing.py`. The script runs nine ngspice decks, at most two at a time with one thread each, and takes about three minutes. It prints the key figures when it ends and leaves its decks, logs and (where matplotlib is installed) plots in build/sizing. A simulation error, a failed measurement or a missing row stops it without writing anything.

| File | Contents |
|---|---|
| gm_id.csv | gm/ID sweep of nfet_01v8, pfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt |
| inverter_delay.csv | Delay, slew and energy of a minimum-length inverter against load |
| inverter_slope.csv | Straight-line fits of delay against load, per corner and size |
| inverter_ratio.csv | tpHL and tpLH against Wp/Wn, from which the P/N ratio is chosen |

## gm/ID tables

Each device is a single finger with W = 5 µm and junction areas for that finger. The drain is held at |VDS| = 0.9 V with the source and bulk grounded, and |VGS| is stepped from 0 to the corner supply in 10 mV steps. The pfets are biased with negative voltages, so vgs holds |VGS| for both types.

| Column | Unit | Meaning |
|---|---|---|
| l_um | µm | Drawn gate length |
| vgs | V | Gate-source voltage magnitude |
| id_per_w_ua_um | µA/µm | Drain current density |
| gm_id | 1/V | Transconductance efficiency |
| gds_id | 1/V | Output conductance over drain current |
| gm_gds | | Intrinsic gain |
| ft_ghz | GHz | gm / (2π cgg) |
| cgg_ff_per_um | fF/µm | Total gate capacitance per width |

Lengths are 0.15, 0.3, 0.5 and 1.0 µm for the standard devices. pfet_01v8_lvt starts at 0.35 µm because its model has no bin below that length and the kit's DRC deck sets the same minimum (poly.1b). nfet_01v8_lvt is binned and legal from 0.15 µm, so it is swept at 0.15, 0.35, 0.5 and 1.0 µm.

Note that cgg is taken from the AC gate current at 1 MHz, so it includes the overlap and fringe capacitance. The model's own cgg operating-point value leaves these out and would overstate fT by about 60% at minimum length and |VGS| = 0.9 V.

The short pfets do not have a monotonic gm/ID. At tt, pfet_01v8 at 0.15 µm falls to 14.2 at |VGS| = 0.4 V and rises again to 15.2 at 0.6 V before it falls in strong inversion. When you look up a gm/ID value, take the crossing nearest strong inversion, as `at_gm_id` in model/sizing.py does.

## Inverter tables

The measured inverter uses L = 0.15 µm, Wn = 0.42, 0.84 or 1.68 µm and Wp = 2.2 Wn. It is driven by an identical inverter, which is driven in turn by a third one from a 40 ps pulse, so the input edge is that of a real stage loaded by the measured one. The load is a plain capacitor from 1 to 200 fF on the output, in addition to the inverter's own drain junctions. Every figure is taken on the second 20 ns period.

| Column | Unit | Meaning |
|---|---|---|
| tphl_ps, tplh_ps | ps | Input at vdd/2 to output at vdd/2, output falling and rising |
| tp_ps | ps | Mean of tpHL and tpLH |
| slew_fall_ps, slew_rise_ps | ps | Output 90% to 10% and 10% to 90% |
| energy_fj | fJ | Half the charge drawn from the stage supply over one period, times vdd |
| slope_ps_per_ff | ps/fF | Least-squares slope of tp over the load range c_min_ff to c_max_ff |
| residual_ps | ps | Largest distance of a point from that line |

The energy includes the short-circuit current of the stage and its leakage over the period.

The slopes are fitted over two ranges. The 1 to 20 fF fit is the one to size a vernier TDC stage from, and the 20 to 200 fF fit is the one for a DTC that switches MIM load onto an inverter. Below 20 fF the delay bends, and the residual of the small-load fit (up to about 1 ps) is the error you accept by treating it as a line.

The ratio Wp = 2.2 Wn is the one at which tpHL equals tpLH at tt with Wn = 0.84 µm and a 5 fF load. The balanced ratio grows with load (2.52 at 20 fF, 2.65 at 100 fF at tt) and moves with the corner (1.69 at ss and 2.73 at ff, both at 5 fF). A stage with a large load therefore rises more slowly than it falls, which inverter_delay.csv shows as separate rise and fall columns and inverter_slope.csv as separate slopes.

## Reading the tables

`read_table(path, columns)` in model/sizing.py returns the rows as dictionaries. It raises `TableError` when the file does not start with the generated-by line, lacks a column, or holds a cell that is not a number.

```python
from sizing import GM_ID_COLUMNS, at_gm_id, read_table

rows = [row for row in read_table("model/tables/gm_id.csv", GM_ID_COLUMNS)
        if row["corner"] == "ss" and row["device"] == "nfet_01v8" and row["l_um"] == 0.5]
density = at_gm_id(rows, 12, "id_per_w_ua_um")
```
