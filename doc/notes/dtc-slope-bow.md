# DTC slope-dependent bow

The restoring stage does not switch at a fixed ramp voltage. A slow ramp lets it switch closer to its threshold than a fast one, so its delay grows a little less than linearly with the load and the delay curve bows upward in the middle. With the switched load alone (651 ps at code 0 and 1355 ps at code 127 at tt) the peak INL at tt was 1.12 ps.

Two changes reduce the bow. A fixed load of 64 units on ramp narrows the range of slopes, and a large first restoring stage (5 and 10 µm) with a light load makes it switch faster. With both, the peak INL is 0.58 to 0.60 ps at tt, ss and ff. The fixed load adds about 430 ps to the code-0 delay at tt and about 0.12 mW.

The bow is largest at ss with -40 °C, where the thresholds are high and the supply is low. There the INL over all 128 codes is 3.2 ps and 2.6 ps of it comes from the restoring stage. Over the range used (codes 0 to 42, one period at 2.88 GHz) it is 0.58 ps. This case was not fixed. A larger fixed load would help but would cost power and code-0 delay.
