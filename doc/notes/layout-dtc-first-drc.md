# DTC layout, first DRC run

The first GDS from layout/eurilo_dtc.py had three kinds of error, all in the switch bank. LVS was not run until they were fixed.

| Rule | Count | Cause | Fix |
|---|---|---|---|
| met1.2 (m1.2 in KLayout) | 8 in Magic, 2 in KLayout | In the bit 0 row the p devices are only 0.84 µm wide, so the plate bar under the vdd rail left 0.13 µm of met1 between the switch drains and the rail. | Every row is now at least 1.0 µm tall on the p side. |
| via2.1a, via2.1a_b | 3 in Magic, 3 in KLayout | A via2 placed halfway between two drains got its edges snapped to the 5 nm grid one by one, which gave a 0.195 µm cut. | Vias are centred on the grid first and drawn from there. |
| via2.1a_b (maximum length) | 2 in KLayout | A track from the ramp bus to the bottom plates landed on the ramp line of a bank row, and the two via2 cuts overlapped into one long cut. | Those tracks now keep 0.8 µm from the ramp lines as well as from the plate bars. |

After these fixes both decks were clean and netgen matched the layout at the first attempt.
