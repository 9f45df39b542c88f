# DTC residue of the wrong sign

The first closed-loop run with the DTC cancellation on did not lock. The decoded TDC codes followed the DTC code, a sawtooth with a period of 2.7 reference cycles at 29.37, and saturated at ±33 half steps. A Verilator run of the loop logic and the behavioural blocks with an ideal 2.937 GHz clock showed the cause. Each cycle the TDC interval moved by twice the fractional step (−252 ps, then +435 ps at a carry), so the DTC was adding the modulator error instead of removing it.

The code was DTCGAIN × accumulator. A high accumulator ends a short period, so the next fb edge is early by accumulator × T_DCO. Since the DTC delays the reference, it must delay it less in that case, not more. The modulator now outputs the one's complement of its accumulator as the residue, which is the lateness of the next fb edge. After the change the same ideal-clock run held the TDC count at 11 to 12 steps across the whole sawtooth. The closed loop locked with every code at ±1.

The testbench `tb_modulator` checks that the lateness of each fb edge tracks the residue that the DTC path latched one edge earlier. The planted bug `modulator_residue_uncomplemented` restores the old residue and must fail that check.
