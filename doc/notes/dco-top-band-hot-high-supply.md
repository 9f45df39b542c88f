# DCO top band at ff, 125 °C and 1.89 V

At the fast corner, hot and at the high supply, the top band ended below 3.02 GHz. The dco bench read f_max 3.0161 GHz there, against 3.0403 GHz at 1.71 V (`signoff sim signoff/eurilo.toml dco --corner ff --at temp=125`, schematic, previous circuit). Band 0 spanned 2.9798 to 3.0172 GHz and band 1 2.9691 to 3.0062 GHz in the band runs.

## Cause

The tail runs at its knee, so its current follows the supply (4.69 mA at 1.71 V, 5.63 mA at 1.89 V at coarse 0, fine 0), and the tank's common mode rises with it (0.737 to 0.791 V). The NMOS fixed capacitance then inverts further. In scratch transients at coarse 0, fine 0 the supply moved the frequency by 24.2 MHz, and by 9.3 MHz with the fixed NMOS replaced by an ideal capacitor, so the fixed capacitance gives about 60% of the shift.

## Fix

40 of the 213 fixed NMOS fingers on each side were first replaced by two 10 by 10 µm MIM plates (top plate on the tank, bottom plate on vss), which kept coarse 0, fine 0 at tt where it was and read 3.0517 GHz here. MIM follows the capacitor corner, though, and with resistors and capacitors high the same crossing then read 3.0111 GHz (note on the DCO range with the passives against the transistors). The fixed capacitance is now all NMOS again with 206 fingers a side, which raises the whole range, and the coarse unit plate grew from 4.6 to 4.8 µm to hold the bottom band. The top band here is 3.0444 GHz with the corner's own passives and 3.0468 GHz with them high.

The first clean-clone `.ci/run` with the MIM tank (commit 4d78725) met every dco and dco_settle row, but the model bench at ss stopped in its noise budget, because one bandwidth run at 29 + 1 LSB locked too late. That was a fault of the logic, which that tank's band table exposed: band search kept a band whose top lay less than 6.25 MHz above the target, and calibration's shift of 1/16 railed the fine code there (note on the calibration shift that rails the fine code). The logic is mended, and the logic bench keeps that band table as `model/fits/ss_model_bench.json`.

## Runs

The dco runs of this release are in the note on the DCO range with the passives against the transistors.

The model bench's fit at ff, 125 °C and 1.89 V (`signoff sim signoff/eurilo.toml model --corner ff --at temp=125` on this release's circuits, now `model/fits/ff_hot.json`) puts band 0 at 3.0021 to 3.0404 GHz and band 1 at 2.9901 to 3.0280 GHz. On it the logic bench's cold starts at 30.1 and 30.2 lock in band 1 (fine 121) and band 0 (fine 136), in 13.16 and 17.85 µs.

With the MIM tank, the worst spur of the model bench at tt had moved from -42.09 to -40.06 dBc (at 29 + 8 LSB). Swapping only the band table of the new fit into the old one gave -40.3 dBc at 29 + 8 LSB in the event-driven model, and swapping only the fine settling time changed nothing, so the near-integer spurs follow where the targets fall between fine codes rather than the tank itself. With this release's tank the model bench at tt reads -40.04 dBc (`signoff sim signoff/eurilo.toml model --corner tt`).
