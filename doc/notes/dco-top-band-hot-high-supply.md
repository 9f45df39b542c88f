# DCO top band at ff, 125 °C and 1.89 V

At the fast corner, hot and at the high supply, the top band ended below 3.02 GHz. The dco bench read f_max 3.0161 GHz there, against 3.0403 GHz at 1.71 V (`signoff sim signoff/eurilo.toml dco --corner ff --at temp=125`, schematic, previous circuit). Band 0 spanned 2.9798 to 3.0172 GHz and band 1 2.9691 to 3.0062 GHz in the band runs.

## Cause

The tail runs at its knee, so its current follows the supply (4.69 mA at 1.71 V, 5.63 mA at 1.89 V at coarse 0, fine 0), and the tank's common mode rises with it (0.737 to 0.791 V). The NMOS fixed capacitance then inverts further. In scratch transients at coarse 0, fine 0 the supply moved the frequency by 24.2 MHz, and by 9.3 MHz with the fixed NMOS replaced by an ideal capacitor, so the fixed capacitance gives about 60% of the shift.

## Fix

40 of the 213 fixed NMOS fingers on each side are replaced by two 10 by 10 µm MIM plates (top plate on the tank, bottom plate on vss), which keep coarse 0, fine 0 at tt where it was. MIM does not follow the supply and is low at ff, where the top band is short, and high at ss, where the top band has room.

The first clean-clone `.ci/run` with this tank (commit 4d78725) met every dco and dco_settle row, but the model bench at ss stopped in its noise budget, because one bandwidth run at 29 + 1 LSB locked too late. That was a fault of the logic, which this tank's band table exposed: band search kept a band whose top lay less than 6.25 MHz above the target, and calibration's shift of 1/16 railed the fine code there (note on the calibration shift that rails the fine code). With the logic mended, the tank is in.

## Runs

Schematic, `signoff sim signoff/eurilo.toml dco` with the options given, this release's circuits.

| Crossing | f_min (GHz) | f_max (GHz) | Overlap (%) |
|---|---|---|---|
| tt (`--corner tt`) | 2.7235 | 3.1170 | 51.7 |
| ss, 125 °C, 1.71 V (`--corner ss,ff`) | 2.6294 | 3.0760 | 48.1 |
| ss, −40 °C, 1.71 V (the same) | 2.7259 | 3.2116 | 38.4 |
| ff, −40 °C, 1.89 V (the same) | 2.7883 | 3.1325 | 56.6 |
| ff, 125 °C, 1.71 V (the same) | 2.7355 | 3.0739 | 69.9 |
| ff, 125 °C, 1.89 V (the same) | 2.7185 | 3.0517 | 68.8 |

Every dco row is met in these runs. The dco_settle rows were not rerun here.

The model bench's fit at ff, 125 °C and 1.89 V (`signoff sim signoff/eurilo.toml model --corner ff --at temp=125`, now `model/fits/ff_hot.json`) puts band 0 at 3.0123 to 3.0511 GHz and band 1 at 3.0013 to 3.0398 GHz. On it the logic bench's cold starts at 30.1 and 30.2 lock in band 2 (fine 124) and band 1 (fine 131), in 12.66 and 16.08 µs.

In the model bench at tt the worst spur moved from -42.09 to -40.06 dBc (at 29 + 8 LSB) and the jitter estimate from 1.11 to 1.25 ps (`signoff sim signoff/eurilo.toml model --corner tt` before and after). The tt band tables differ by 0.4% in fine gain and 0.01% in frequency. Swapping only the band table of the new fit into the old one gave -40.3 dBc at 29 + 8 LSB in the event-driven model, and swapping only the fine settling time changed nothing, so the near-integer spurs follow where the targets fall between fine codes rather than the tank itself.
