# DCO range with the passives against the transistors

The resistor and MIM corners of the kit move independently of the transistors, while the signoff corners pair slow transistors with high passives and fast ones with low. Two crossings take the band extremes the other way: fast transistors at 125 °C and 1.89 V with resistors and capacitors high, where the top band is lowest, and slow transistors at −40 °C and 1.71 V with them low, where the bottom band is highest. On the tank with a sixth of its fixed capacitance as MIM both missed. The dco bench read f_max 3.0111 GHz at the first and f_min 2.8803 GHz at the second (`signoff run signoff/eurilo_crossings.toml`, on the circuits of commit 9deb1b3 with this release's dco bench).

## Cause

MIM follows the capacitor corner, 13 to 14% between its ends, whatever the transistors do. The 40 gate fingers a side that two 10 by 10 µm plates had replaced lifted the top band at ff, 125 °C and 1.89 V by about 36 MHz with low MIM, but lowered it by about 11 MHz with high MIM. With slow transistors and low MIM the same plates raised the bottom band by about 10 MHz. The all-NMOS tank before them had missed the top there by 4 MHz with low passives and had about 9 MHz to spare at the bottom, so no share of MIM in the fixed capacitance could hold both ends.

## Fix

The fixed capacitance is all NMOS gate again, which follows the transistor corner by about 2%. Its 213 fingers a side became 206, which raises the whole range, and the unit plate of the coarse bank grew from 4.6 to 4.8 µm (9% more area), which takes the bottom band back down. Scratch runs of only the two band extremes (the dco bench's blocks and loads, to 36 ns at 6 ps) gave these trials, against the top at ff, 125 °C and 1.89 V with either passives (the lower of the two is shown) and the bottom at the slow, cold crossing.

| Fingers | Unit plate (µm) | Top (GHz) | Bottom (GHz) |
|---|---|---|---|
| 213 | 4.6 | 3.0161 | 2.8678 |
| 207 | 4.7 | 3.0400 | 2.8703 |
| 207 | 4.75 | 3.0382 | 2.8614 |
| 206 | 4.78 | 3.0416 | 2.8594 |
| 206 | 4.8 | 3.0408 | 2.8558 |

These figures are about 3 MHz low, because they were read before the bench's correction below. The larger plates slowed the settling after the largest coarse step from 26.3 to 28.2 ns at ss and from 27.5 to 28.9 ns at ss and −40 °C (dco_settle bench, `--corner ss`), so the pull-up resistors of the coarse bank are 8% shorter, which brought them to 27.7 and 27.9 ns against the limit of 30 ns.

## Bench

Trapezoidal integration at a fixed step h turns a tank frequency f into atan(πfh)/(πh), which at 6 ps reads 3 GHz about 3 MHz low. At the slow, cold crossing that error alone had hidden the miss, because the bench read f_min 2.8775 GHz. The dco bench now maps every timed frequency back through the tangent. In scratch runs of the two extremes on the new tank at 6, 3 and 1.5 ps, the corrected figures agree within 0.03 MHz at both crossings.

## Runs

This release's circuits and bench, schematic. The two crossings with the passives against the transistors come from `signoff sim signoff/eurilo_crossings.toml dco --corner ff_hot_passives_high,ss_cold_passives_low`, the others from `signoff sim signoff/eurilo.toml dco --corner tt,ss,ff`.

| Case | f_min (GHz) | f_max (GHz) | Least overlap (%) |
|---|---|---|---|
| tt | 2.7120 | 3.1448 | 47.4 |
| ss, 125 °C, 1.71 V | 2.6250 | 3.1258 | 41.9 |
| ss, −40 °C, 1.71 V | 2.7310 | 3.2817 | 32.3 |
| ff, −40 °C, 1.89 V | 2.7664 | 3.1390 | 52.2 |
| ff, 125 °C, 1.71 V | 2.7047 | 3.0687 | 66.1 |
| ff, 125 °C, 1.89 V | 2.6872 | 3.0444 | 66.8 |
| ff, 125 °C, 1.89 V, res and cap high | 2.5736 | 3.0468 | 51.6 |
| ss, −40 °C, 1.71 V, res and cap low | 2.8586 | 3.2565 | 52.4 |

Every dco and dco_settle row holds at every corner and crossing in these runs. The largest coarse settling is 27.9 ns at ss and −40 °C. The least band overlap fell from 38.4% to 32.3% at ss and −40 °C, because the coarse step grew there to 22.9 MHz. The largest mean fine step of a band in use is 150.8 kHz at ff, 125 °C and 1.89 V, against the plan's 150 kHz (152.6 kHz on the previous tank in the same bench, 126.7 kHz in the middle band). The MMD, buffer and prescaler benches, which run from the DCO's top band, were run again at tt, ss and ff and at their crossings, and hold their rows.

## Logic bench

The logic bench's tt, ss and ff fits are now the model bench's on this tank (`signoff sim signoff/eurilo.toml model --corner tt,ss,ff` on commit 0fa66f4), and its fit at ff, 125 °C and 1.89 V the model bench's at that crossing. Three cases were placed again so that they keep their scenario: cold_band_edge on the top edge of band 12 (NFRAC 41163), and the two backstop cases with the DCO moved 17 and 15 MHz faster, so that the target needs fine 233 and 235. The other 29 cases pass on the new fits. retune_acquiring relocks in 23.48 µs against its 20 µs (19.61 µs on the earlier fits), because the acquisition goes on railed for 10.1 µs after the commit before band search starts again, and it is listed in `signoff/pending`.
