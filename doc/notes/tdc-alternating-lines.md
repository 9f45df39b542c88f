# Alternating code widths with one inverter per tap

A vernier with one inverter per tap and alternating NAND and NOR arbiters needs half the line devices and half the line delay. In 1 ps sweeps its code widths alternated with the edge direction of the tap: 9.9, 13.0, 9.9, 11.3, 9.4 and 11.8 ps at ss, and 7.7, 5.1, 6.2, 5.0, 8.0, 5.1 and 8.2 ps at ff. A tap with a falling output adds the NMOS delay difference, a rising tap the PMOS one, and their ratio moves with the corner. model/tables/inverter_ratio.csv shows the same thing as a balanced P/N ratio of 1.69 at ss and 2.73 at ff. No single ratio or arbiter load balanced both corners, and the best split left about ±15% at each.

Each tap now sits behind two inverters, so every step holds one rising and one falling delay, and all arbiters are NAND mutexes on rising edges. The cost is about 25% more simulated points per conversion in the bench.
