# DCO tail current source at its knee

The tail mirror is 1:55 from the 100 µA bias sink, which would give 5.5 mA with the tail saturated. In oscillation vtp averages 1.59 V at tt, so the tail has 0.21 V across it and sits at the knee of its curve (a DC sweep of the tail gives 3.4 mA at 0.2 V and 5.5 mA at 0.8 V). The tail carries 3.66, 3.23 and 4.37 mA at tt, ss and ff, so its current follows the supply and the stack as well as the bias. At the DC operating point, before oscillation, the tail is deep in triode at 0.09 V and 2.0 mA.

This was kept because the complementary stack at 1.8 V leaves no more room without giving up swing. The lowest band at ss still swings 1.03 V peak differential, and the DCO takes 8.7 mW at ff, under the 10 mW budget. Frequency pushing by the supply was not measured.

## Low-threshold PMOS pair

At ss, −40 °C and 1.71 V the stack with pfet_01v8 left no room at all, and the tank could not start in the lowest band (see dco-cold-start.md). The PMOS pair is now pfet_01v8_lvt at l=0.35. In a scratch transient at tt, coarse 0 and fine 0 (`/tmp/dco2_runs/dbg/t0p.sp`, schematic) vtp settles near 1.52 V with 4.1 mA in the DCO, and at ff in the same band (`f0p.sp`, a variant with 200 fixed fingers a side) near 1.55 V with 5.0 mA, which is 9.5 mW at 1.89 V. The figures above are from the earlier pair.
