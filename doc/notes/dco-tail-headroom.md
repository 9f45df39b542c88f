# DCO tail current source at its knee

The tail mirror is 1:55 from the 100 µA bias sink, which would give 5.5 mA with the tail saturated. In oscillation vtp averages 1.59 V at tt, so the tail has 0.21 V across it and sits at the knee of its curve (a DC sweep of the tail gives 3.4 mA at 0.2 V and 5.5 mA at 0.8 V). The tail carries 3.66, 3.23 and 4.37 mA at tt, ss and ff, so its current follows the supply and the stack as well as the bias. At the DC operating point, before oscillation, the tail is deep in triode at 0.09 V and 2.0 mA.

This was kept because the complementary stack at 1.8 V leaves no more room without giving up swing. The lowest band at ss still swings 1.03 V peak differential, and the DCO takes 8.7 mW at ff, under the 10 mW budget. Frequency pushing by the supply was not measured.
