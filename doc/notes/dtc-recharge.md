# DTC ramp recharge

The first cut used a 1 µm pfet in the ramp inverter. At tt the ramp sat at 1.645 V instead of 1.8 V when the next edge arrived at code 127, because the pfet could not recharge about 450 fF within the 5 ns low phase. The missing charge grew with the code, so the step fell from about 6.5 ps at low codes to 2.3 ps at the top and the INL over the sweep was 77 ps. A 4 µm pfet cured it at tt. These first runs were made without the signoff start-up file (dtc-simulator.md).

The final load is larger, and the same fault came back at ss. With an 8 µm pfet the top codes still started short of vdd, and the peak INL at ss was 8.9 ps. With 16 µm the ramp is back at vdd before every edge at ss and the INL is 0.58 ps. If you enlarge the load or shorten the low phase, check the ramp level just before the rising edge at code 127 at ss first.
