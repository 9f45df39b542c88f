# DCO range at the corner crossings

The dco bench was run once outside CI at four crossings of the corners. The two with passives against transistors were run from a copy of the signoff deck with the resistor and capacitor files exchanged.

With 226 fixed-capacitor fingers on each side, ss transistors at -40 °C and 1.71 V with resistors and capacitors low gave a lowest frequency of 2.891 GHz, which misses the 2.88 GHz row. The NMOS fixed capacitance is partly in depletion over each cycle, so it falls when the threshold rises (cold, slow), and low MIM raises the frequency further. The highest frequency had 60 MHz to spare at its own worst crossing, so the whole range was moved down by adding 8 fingers a side (234). All rows then hold at every crossing.

| Crossing | f_min (GHz) | f_max (GHz) | Least overlap (%) | Largest in-use fine step (kHz) |
|---|---|---|---|---|
| ss, -40 °C, 1.71 V, res and cap high | 2.714 | 3.223 | 29.3 | 93 |
| ss, -40 °C, 1.71 V, res and cap low | 2.864 | 3.210 | 57.0 | 97 |
| ff, 125 °C, 1.71 V, res and cap low | 2.714 | 3.043 | 67.9 | 142 |
| ff, 125 °C, 1.71 V, res and cap high | 2.603 | 3.043 | 51.4 | 138 |

The margins left are 16 MHz at the bottom and 23 MHz at the top. The bench reads every frequency about 3 MHz low (trapezoidal integration at 6 ps), so the true margin at the bottom is nearer 13 MHz. The overlap at ss and -40 °C is the thinnest figure, because the fine units also lose capacitance when cold and slow (a mean fine step of 89 kHz there against 109 kHz at ss) while the MIM coarse step stays high. Note that a larger input capacitance of the buffer moves the whole range down and eats into the top margin.

The PMOS pair has since become low-threshold with longer gates (note on the DCO start-up at the slow corner when cold), and the tank has changed twice more (notes on the top band at ff, 125 °C and 1.89 V, and on the DCO range with the passives against the transistors). The table above is from the earlier circuit. The two crossings with passives against transistors that take the band extremes furthest are now rows of `signoff/eurilo_crossings.toml`.
