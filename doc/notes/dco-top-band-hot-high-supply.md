# DCO top band at ff, 125 °C and 1.89 V

At the fast corner, hot and at the high supply, the top band ended below 3.02 GHz. The dco bench read f_max 3.0161 GHz there, against 3.0403 GHz at 1.71 V (`signoff sim signoff/eurilo.toml dco --corner ff --at temp=125`, schematic, previous circuit). Band 0 spanned 2.9798 to 3.0172 GHz and band 1 2.9691 to 3.0062 GHz in the band runs.

## Cause

The tail runs at its knee, so its current follows the supply (4.69 mA at 1.71 V, 5.63 mA at 1.89 V at coarse 0, fine 0), and the tank's common mode rises with it (0.737 to 0.791 V). The NMOS fixed capacitance then inverts further. In scratch transients at coarse 0, fine 0 the supply moved the frequency by 24.2 MHz, and by 9.3 MHz with the fixed NMOS replaced by an ideal capacitor, so the fixed capacitance gives about 60% of the shift.

## Fix tried

40 of the 213 fixed NMOS fingers on each side are replaced by two 10 by 10 µm MIM plates (top plate on the tank, bottom plate on vss), which keep coarse 0, fine 0 at tt where it was. MIM does not follow the supply and is low at ff, where the top band is short, and high at ss, where the top band has room.

## Runs

Schematic, `signoff sim signoff/eurilo.toml dco` with the options given, this release's circuits.

| Crossing | f_min (GHz) | f_max (GHz) | Overlap (%) |
|---|---|---|---|
| tt (`--corner tt --at temp=27 --at vdd=1.8`) | 2.7235 | 3.1170 | 51.7 |
| ff, 125 °C, 1.71 V (`--corner ff --at temp=125`) | 2.7355 | 3.0739 | |
| ff, 125 °C, 1.89 V (the same) | 2.7185 | 3.0517 | 68.8 |

In the clean-clone `.ci/run` of commit 4d78725 this tank met every dco and dco_settle row at every corner and crossing, the new rows at ff, 125 °C and 1.89 V among them. The model bench at ss then stopped in its noise budget, because the lock run at 29 + 1 LSB failed (band table 2.6291 to 3.0754 GHz at ss). The cause was not found before the tank had to be taken back out, so this release keeps the previous all-NMOS fixed capacitance, and the row dco_high_fast_hot_high_supply stays listed in `signoff/pending` with 3.0161 GHz.
