# Prescaler bench

The monitor prescaler (`circuits/eurilo_prescaler.spice`) divides clk_div by 32 in five TSPC divide-by-2 stages. Each stage is clocked by the inverted output of the one before, and the first by a NAND of clk and en. With en low the NAND holds ck0 high, so every stage sits in its evaluate phase, small reset devices hold x low and y high, and out is held low.

The bench (`benches/prescaler.sp`) runs the bias, coil, DCO at its top band, buffer and prescaler, each on its own supply, with the transmitter loads on clk_out_p and clk_out_n and a kit flip-flop on out. It enables the prescaler at 4 ns and skips the first out edge. It then times 8 out periods against the mean clk_div period over the same span, and counts every period that does not round to 32 clk_div periods as a ratio error. It prints:

| Figure | Meaning |
|---|---|
| ratio_errors | out periods that differ from 32 clk_div periods, of 8 |
| f_in_ghz | clk_div frequency over the timed periods |
| power_mw | prescaler supply over the timed periods |
| clk_pin_ff | clk pin switching charge over the timed periods, as a capacitance |
| off_current_ua | prescaler supply with en low and clk_div running |
| off_out_v | highest level of out with en low |

Every measure starts from -1 because a failed measure in ngspice keeps its old value. If any measure fails, the deck prints no figure and exits with status 1.

## Loads and measurement windows

The MMD clock pin is a 34 fF capacitor. Its switching charge, measured in place through a current probe, was 29.4, 32.8 and 33.9 fF at ss, tt and ff. With the MMD's own transistors a 25 ns run at tt took 54 s of CPU against 29 s with the capacitor, so the bench would not fit in about two minutes a corner.

The off current is averaged over 10 whole clk_div cycles, starting 2 ns after en falls. The clk pin couples into ck0, which peaks at about 1.91 V with a 1.8 V supply at tt. A first version averaged over a fixed 3 ns window and read 1.75 µA at tt, and fixed 5 ns windows of one run read between -1.44 and +1.34 µA, because they did not hold whole cycles.

## Results

The corner figures come from `signoff sim signoff/eurilo.toml prescaler --corner CORNER` and the crossings from `make prescaler-crossings` (`benches/prescaler_crossings.txt`). All are schematic runs with estimated wire loads, on uncommitted changes over commit a4d7ed0. CPU is the user and system time of the whole command on a shared machine.

| Figure | Limit | tt | ss | ff | ss, -40 °C | ff, 125 °C, 1.71 V |
|---|---|---|---|---|---|---|
| ratio_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| f_in_ghz | | 3.117 | 3.098 | 3.111 | 3.253 | 3.040 |
| power_mw | ≤ 1.5 (plan) | 0.391 | 0.358 | 0.419 | 0.353 | 0.357 |
| clk_pin_ff | about 10 (estimate in the mmd bench) | 8.27 | 7.17 | 8.62 | 6.65 | 8.61 |
| off_current_ua | | 0.135 | 0.210 | 0.156 | 0.158 | 1.55 |
| CPU (s) | | 122 to 162 | 113 | 133 | 185 | 131 |

## Fault

`tests/faults/prescaler_last_stage_phase.patch` connects the clocked pull-down of the last stage's output to q4, the opposite phase of that stage's clock ck4. The prescaler then divides by 16, and under `signoff run signoff/eurilo.toml --only faults` the patched copy read ratio_errors = 8 at tt, ss and ff. The clean half of that run started every row of the specification and was stopped, so the faults check itself did not finish. The clean row is met in the corner runs above. Note that clocking the whole last stage from q4 instead of ck4 leaves the ratio at 32, because a ripple stage divides by 2 on either edge of its clock (a standalone ngspice deck at tt). The ratio row cannot catch that slip.
