# Band search after an MMD restart

The first cold start of `eurilo_logic` in the event-driven loop (tt fit, 29.5, target in band 11 at fine 173) tried coarse 16, 8, 4, 6 and 5 and kept 6. Acquisition then railed the fine code at 255, and after three band searches STATUS read FAILED. Every conversion during the pull-in and the 32-cycle window read +8 to +9.5 ns, so the TDC was saturated throughout.

## Cause

The PFD has no reset of its own. While `sync` holds the MMD, fb stays low and the DTC edges keep setting UP, which then stays set. After the release, the MMD gives its first fb edge R DCO periods later, about one reference period, just before the next DTC edge. That edge clears the stale UP, and from then on every fb edge pairs with the DTC edge of the cycle before it. The TDC read about one reference period late instead of a few hundred picoseconds early. The band tracker of that version slewed a quarter of a DCO period a cycle over 12 pull-in cycles, about 1 ns, so the drift it summed over the window was the count of saturated slews and its sign was not the sign of the frequency error. A run of the model that cleared the PFD at the release gave the same result, because the first fb edge then pairs with the DTC edge of the release cycle.

The model is right to keep UP set. The transistor PFD is two kit flip-flops with D tied high and a delayed common reset, and the MMD holds fb low during sync.

## Fix

The logic now starts the tracker at one DCO period a cycle, halves its slew at each sign change of the saturated error down to 1/8 of a period, and pulls in for 56 cycles before the window. The note on band search decisions describes the change. With it the cold-start cases pick the nearest band.

| Case | Band picked | Target fine in that band | Lock after ENABLE |
|---|---|---|---|
| cold_28p8 | 17 | 181 | 10.74 µs |
| cold_29p5 | 11 | 173 | 10.60 µs |
| cold_30p2 | 6 | 115 | 12.78 µs |
| cold_band_edge | 11 | 109 | 10.29 µs |
