# DTC layout, coupling between plates

The first DTC layout that was clean in DRC and LVS gave a peak INL of 40 ps and a full scale of 909 ps at tt, against 0.60 ps and 698 ps for the schematic. The delay bulged upward over the middle codes, with its peak of 38 ps at code 65.

## Cause

That layout interleaved bits 6, 5 and 4 in a checkerboard and joined the top plates of each bit by met4 strips in the gaps between rows. Each strip ran 0.3 µm from the top plates of the other bit in the row on either side. The switches of every bit sat in one bank, so each plate also ran 20 to 60 µm from its switches to the array on met2 and met3. Magic extracted 21.7 fF between plate5 and plate6, 10.1 fF between plate4 and plate6, and 3 to 5 fF from each small-bit plate to vss and to ramp.

Coupling between two plates loads ramp only when one of the two bits is set and the other is clear, because a set plate sits at vss and a clear one follows ramp. That term is not linear in the code. With 21.7 fF between bits 5 and 6 it adds about 20 ps to every code from 32 to 95 and nothing at either end, which is the bulge that was seen. A fixed parasitic on every plate, the same for every bit, is linear in each bit but not in proportion to its weight, and gives an INL that follows the number of bits set.

## Fix

Every switched row now holds one bit only, with its top plates joined over the row, and a vss guard on met4 runs in every gap between rows. Bit 6 takes four adjacent rows and bit 5 two, and their exits are joined on met3 at the array edge. Each bank row is placed level with its own capacitor rows and ends at the same line as the others, so the plate runs straight from the switches to the array over about 10 µm, with no trunk. The rows between the bits are dummies.

After the change, no two plates couple by more than 0.05 fF, and the peak INL at tt fell from 40 ps to 2.0 ps. Each bit still carries about 1.0 fF to ramp and 1.8 fF to vss, vdd and its select lines that do not scale with its weight, from the exit over the dummy column, the join and the plate bar. Together these act as an offset of about -0.35 ps on every bit, which the end-point fit turns into +0.9 ps at bit 6, and bit 1 is 0.9 ps light. That is most of what is left of the INL at tt.

The price is the common centroid. Bits 6, 5 and 4 now sit in blocks whose centres are up to 10 µm apart. A MIM gradient of 0.01 %/µm, which is pessimistic for the kit, would move bit 6 by about 0.04 fF, far below what the interleaved strips cost.
