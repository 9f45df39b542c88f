# DTC unselected plates

An unselected plate must not keep a charge that depends on past codes, so every plate needs a path that resets it. Three arrangements failed before the nfet tie was kept.

A pfet from the plate to ramp, on whenever the bit is clear, resets the plate but stays on during the measured edge. Each unselected plate then loads ramp through the tie resistance, and the lag of that RC shrinks as the ramp slows. With 1.5 µm units at tt the delay bent downward at high codes, with a peak INL of about 9 ps in static runs at nine codes. A test with an ideal current into ramp showed the same bend (2.3% over the range), so the load itself and not the inverter caused it.

Gating that pfet off while in is high removed the lag but not the charge. When the ties turned off at the start of the edge, their channel charge lifted ramp to 1.96 V and the plates to 1.99 V, above the n-well, at code 0. The peak INL was about 21 ps.

An nfet tie driven from the select line fixed both. It only conducts below vdd minus its threshold, so it is open for most of the falling ramp. With one minimum inverter driving the tie gates of every bit, bit 6 came out about 2 ps too heavy. The plates couple into that line, and a weak driver lets it move by an amount that depends on the bit. The select drivers now scale with the number of units, which removed the error.

A version that also gated the nfet tie with the input phase, so that it could not conduct at all during the edge, was tried against the ss -40 °C bow. It made the full-range INL worse (3.94 ps against 3.22 ps at ss -40 °C and 0.80 ps against 0.60 ps at tt) and was not kept.

The nine-code static runs in the first three paragraphs were made without the signoff start-up file, so their figures are approximate (dtc-simulator.md).
