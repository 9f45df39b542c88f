# DTC layout

layout/eurilo_dtc.py draws eurilo_dtc with gdstk and writes build/layout/eurilo_dtc.gds. You run it with `python3 layout/eurilo_dtc.py`, and `$PYTHON_EXE layout/plot_dtc.py` then draws doc/plots/eurilo_dtc_layout.png. The GDS is never committed.

## Floorplan

The switch bank is on the left and the MIM array on the right, with the ramp bus between them.

The bank holds one row for the input buffer, the launch and ramp inverters and the restoring stage, and one row for each bit. A bit row contains, from the left, the code inverter, the sel inverter, the ground switch, the sel_n inverter and the tie switch, each drawn as one multi-finger device of the total width in the schematic. Every row has a vss rail over a substrate tap and a vdd rail over an n-well tap, joined by met2 spines at the left edge. The bit rows end on one line next to the array, and the capacitor rows of each bit lie level with its plate bar, so the plate runs straight from the switch drains to the array over about 10 µm.

The array has 18 columns of 1.5 × 1.5 µm units at a 2.4 µm pitch and 29 rows. Dummy units, with both plates on the same net, fill the outer columns, the top and bottom rows, the rows between the bits and the unused places in the small-bit rows. From the bottom the array holds a dummy row, two rows of fixed load, the switched rows, two more rows of fixed load and a dummy row.

| Bit | Switched rows | Units per row |
|---|---|---|
| 6 | 4 | 16 |
| 5 | 2 | 16 |
| 4 | 1 | 16 |
| 3 | 1 | 8 |
| 2 | 1 | 4 |
| 1 | 1 | 2 |
| 0 | 1 | 1 |

The top plates of a switched row are joined by met4 over the row and leave to the left over the dummy column, at mid-height, to a met3 join that also takes the plate bar. A vss guard on met4 runs in every gap between rows, and the rows of different bits are at least one dummy row apart, so no two plates face each other and every switched row sees the same neighbours. The bottom plates of the switched and dummy rows are one met3 sheet, which is ramp. The fixed rows have their bottom plates on vss and their top plates on ramp, which leaves on the right. Note that a capm edge must stay 1.34 µm from any met3 that is not its own bottom plate, which sets the 1.8 µm gaps between the fixed rows and the switched rows.

## Ports

| Port | Layer | Place |
|---|---|---|
| vdd, vss | met2 | spines at the left edge |
| in | met1 | gate of the input buffer, front-end row |
| code6 ... code0 | met1 | gate of each code inverter |
| out | met2 | end of the output bar, front-end row |

## Checks

signoff/eurilo_dtc.toml checks the layout against circuits/eurilo_dtc.spice. While the layout was being drawn it was checked against a copy of that schematic without its wire estimates (the lines that started with cw), which LVS refuses as ideal elements; the schematic has since lost those lines. `make layout` writes the GDS, runs `signoff extract signoff/eurilo_dtc.toml eurilo_dtc` (build/extracted/eurilo_dtc.spice) and merges that netlist for simulation (`layout/merge_extracted.py`, build/layout/eurilo_dtc_extracted.spice), and `signoff run signoff/eurilo_dtc.toml --only drc,lvs` runs both checks. The same configuration judges the full scale at every corner and over five mismatch samples at tt with a short bench (benches/dtc_full_scale.sp) that holds code 0 and code 127 for four cycles each, and it plants one layout fault, a met4 band one unit short, which LVS catches. The benches of signoff/eurilo.toml simulate the merged extracted netlist (note on the extracted DTC in the loop).

Magic's extraction of the 522 units takes a few seconds. The dtc bench on the extracted netlist takes about twice as long as on the schematic.

## Results

The dtc bench on the extracted netlist of the first drawn layout, before the ramp driver's fingers were widened (note on narrow fingers in the DTC's ramp driver), gave these figures, against the schematic with its wire estimates.

| Figure | tt, extracted | tt, schematic | ss, extracted | ff, extracted |
|---|---|---|---|---|
| full_scale_ps | 795.3 | 697.8 | 1461.4 | 445.7 |
| step_ps | 6.26 | 5.49 | 11.51 | 3.51 |
| inl_ps | 2.00 | 0.60 | 3.09 | 1.48 |
| inl_used_ps | 0.97 | 0.16 | 1.62 | 0.98 |
| used_codes | 56 | 64 | 31 | 99 |
| dnl_ps | 1.78 | 0.05 | 3.39 | 1.14 |
| history_ps | 0.007 | -0.023 | -9.77 | 0.004 |
| inl_fund_inphase_ps | 0.044 | 0.002 | 0.043 | 0.050 |
| inl_fund_quadrature_ps | 0.007 | 0.056 | 0.061 | 0.103 |
| delay0_ps | 1501.5 | 1081.5 | 2351.8 | 1017.0 |

The INL over the range used exceeds 1.2 ps at ss, and the history of -9.8 ps there comes from plates released in the cycle before, which are not yet back at their steady level (note on the plate memory at ss).
