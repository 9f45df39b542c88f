# gm/ID lookup on short pfets

The first summary of the tables reported pfet_01v8 at L = 0.15 µm and tt with ID/W = 0.002 µA/µm at gm/ID = 15, against 8 µA/µm for the nfet. The lookup interpolated gm/ID over the whole VGS sweep from its peak. For this pfet gm/ID is not monotonic below threshold. It falls from 25 at VGS = 0 to 14.2 at |VGS| = 0.4 V, rises to 15.2 at 0.6 V, and only then falls through strong inversion, so the interpolation mixed the two branches.

`at_gm_id` now walks down from the highest VGS and interpolates at the first crossing, which is the one nearest strong inversion. It gives 0.69 µA/µm at gm/ID = 15 for the same device. tests/test_sizing.py holds a synthetic sweep with such a dip (tests/cases/sizing_gm_id.csv).
