# DCO fine range against coarse step

With unit fine capacitors of 0.42/0.15 µm, the fine range of the middle band was 14.5 MHz at tt while the coarse step there was 13.8 MHz, an overlap of about 5% between adjacent bands. Doubling the unit to 0.84/0.15 µm gave a 29 MHz fine range and a mean fine step of 114 kHz.

The MIM bank then used 4.91 µm unit plates. Because MIM is 14% high at ss, the coarse step grows there while the fine step does not, and the least band overlap at ss was 47% (fine range 1.89 coarse steps). The mean fine step of the highest band in use (the band that holds 3.02 GHz) was 142 kHz at ss. The unit plate then became 4.6 µm (12% less area) and the fine unit 0.78/0.15 µm. With the fixed capacitance of the note on the DCO crossings the least overlap was 50.0% at ss and 55.8% at tt, at the MSB transition (coarse 15 to 16), and 61.5% at ff. The largest mean fine step of the bands in use was 132.6 kHz at ss.

The unit plate is 4.8 µm in this release, to hold the bottom band at the slow, cold crossing with low passives (note on the DCO range with the passives against the transistors), and the least overlap is 32.3% at ss and −40 °C.
