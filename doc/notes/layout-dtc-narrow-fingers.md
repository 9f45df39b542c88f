# Narrow fingers in the DTC's ramp driver

The schematic gave the ramp nfet as one device of 1.74 um, and the layout drew it as four fingers of 0.435 um under the four fingers of the 16 um pfet, because the front row's devices share their gates and so their finger count. LVS merges parallel devices and passed, but the kit's models bin by the drawn width, and a 0.435 um finger carries less current per micron. At vgs = vdd and vds = vdd/2 (ngspice op, one device against four, the model bench's corner headers):

| corner | one of 1.74 um (mA) | four of 0.435 um (mA) | two of 0.87 um (mA) |
|---|---|---|---|
| ss | 0.526 | 0.420 (-20%) | 0.490 (-7%) |
| tt | 0.763 | 0.681 (-11%) | 0.731 (-4%) |
| ff | 1.028 | 1.001 (-3%) | 1.019 (-1%) |

The loss is largest at ss, so the extracted step there grew to 11.5 ps against 9.1 ps on the schematic, its spread from ss to ff grew from 2.7 to 3.3 times, and the model bench's DTC noise estimate at ss, which takes the ramp current at mid-scale, measured 0.42 mA against 0.526 mA (note on the extracted DTC in the loop).

## Fix

The ramp inverter is drawn with two fingers, nfet 0.87 um and pfet 8 um each, and the front row is 8 um tall on the p side to hold them. The schematic now gives both devices as they are drawn (w=0.87 and w=8, two in parallel), so that it simulates the drawn widths. In `signoff run signoff/eurilo_dtc.toml` the extracted full scale then reads 442.6 ps at ff and 1261.5 ps at ss (445.7 and 1461.5 ps before), and 734.5 to 754.2 ps at tt over five mismatch samples (773.1 to 874.1 before); DRC and LVS stay clean.
