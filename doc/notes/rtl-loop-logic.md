# Loop logic RTL

The loop logic in `rtl/` is the fb-domain part of the Eurilo digital loop. It holds the first-order modulator that steers the MMD between 28 and 31, the DTC code path that cancels the modulator's quantization error, the TDC capture, the proportional-integral loop filter and the DCO code registers. Every module is synthesisable SystemVerilog, one module a file, and `eurilo_loop` ties them together. Band search, calibration, lock detection and the register block are not written yet.

| File | Module | Clock |
|---|---|---|
| `rtl/eurilo_modulator.sv` | 16-bit first-order accumulator, ratio and residue | fb |
| `rtl/eurilo_dtc_path.sv` | gain x residue, error feedback, clamp, retime | fb, then falling ref_clk |
| `rtl/eurilo_tdc_capture.sv` | capture on done, thermometer decode | done, read in fb |
| `rtl/eurilo_loop_filter.sv` | H(z) = α + β/(z − 1) with saturation | fb |
| `rtl/eurilo_dco_ctrl.sv` | fine and coarse code registers | fb |
| `rtl/eurilo_loop.sv` | top of the fb domain | fb |

## Ports of eurilo_loop

The reset is synchronous to fb. While it is asserted the modulator clears its accumulator, the filter integrator and the fine register load the fine preset, and the coarse register loads the coarse preset. The reset must be held for at least one done edge as well, because the capture registers clear on done.

| Port | Width | Direction | Meaning |
|---|---|---|---|
| clk | 1 | in | fb from the MMD retiming flip-flop |
| ref_clk | 1 | in | reference, used only for the falling-edge retime of the DTC code |
| reset | 1 | in | synchronous reset, fb domain |
| nint | 5 | in | integer ratio, 28 to 30 (held to that range) |
| nfrac | 16 | in | fraction, Q0.16 |
| dtc_gain | 16 | in | DTCGAIN, DTC steps per DCO period, Q8.8 |
| alpha | 12 | in | α in fine codes per TDC step, Q4.8 |
| beta | 12 | in | β in fine codes per TDC step, Q0.12 |
| fine_preset | 8 | in | fine code loaded in reset |
| coarse_preset | 5 | in | coarse code loaded in reset |
| done | 1 | in | TDC conversion strobe |
| sign | 1 | in | 1 when the reference led (fb late) |
| q | 16 | in | TDC thermometer |
| p | 4 | out | MMD ratio − 16 |
| code | 7 | out | DTC code |
| fine | 8 | out | DCO fine code |
| coarse | 5 | out | DCO coarse code |

The nominal coefficients are α = 1.593 and β = 0.0403 per TDC step (2 MHz at ζ = 1 with 150 kHz a fine code, an 8 ps TDC step and N = 29.5), which are 408 and 165 in their formats.

## Number formats

| Quantity | Format | Note |
|---|---|---|
| Accumulator, residue | Q0.16 | residue = ~accumulator |
| DTC product | Q8.16 | product of Q8.8 and Q0.16, low 8 bits dropped |
| DTC rounding error | signed Q0.16 | −0.5 to +0.5 step |
| TDC error | signed integer, half TDC steps | ±(2 count + 1), so ±1 to ±33 |
| Integrator | Q8.13 fine codes | saturates at 0 and 255.9999 |
| Fine code | unsigned 8 bits | integrator − α·e/2, rounded, saturated |

## Timing in a reference cycle

The rising reference edge enters the DTC, and the retimed fb edge follows it by the DTC delay plus the residual phase error. On that fb edge the modulator sets the ratio of the period that starts there, the DTC path computes the code for the next reference edge, and the fine code takes the filter output for the conversion of the previous cycle. The DTC code is moved to the `code` outputs on the falling edge of ref_clk, half a reference period later, with no logic between the two registers. The TDC raises done after the later of its two edges, the capture registers take q and sign on done, and the fb domain reads them at the next fb edge. The latency from done to a new fine code is therefore one reference cycle.

Two crossings are made without synchronizers, and both rely on the loop keeping fb close to the reference. The code crosses from fb to the falling reference edge with about 4 ns of margin, and the capture registers are read about 8 ns after done. A toggle bit in the capture flags whether a conversion arrived since the last fb edge. An fb cycle with no conversion gives the filter a zero error, which holds the integrator and drops the proportional term.

## Sign convention

The DCO gets slower as a code bit is set, because each bit adds capacitance. The TDC reports sign = 1 when the reference led, that is, when fb was late. The capture decodes that case as a positive error, and the filter subtracts both of its terms from the fine code, so a late fb lowers the fine code and speeds the DCO up.

The modulator keeps its accumulator one period ahead of p. When the accumulator is high, the period it ends was short and the next fb edge comes early by accumulator × T_DCO. The DTC sits in the reference path, so it must delay the reference by less for an early fb edge. The residue output is therefore the one's complement of the accumulator, which measures how late the next fb edge will be, and the DTC code is DTCGAIN × residue. With DTCGAIN equal to one DCO period in DTC steps, the reference moves with the fb edge and the TDC sees only the DTC rounding error and INL. The one's complement is used rather than the negative so that an accumulator of zero does not make the code jump by a whole period.

The product is rounded with first-order error feedback, so the mean code equals the product and the rounding error is high-pass shaped. The code is clamped to 0 to 127 and the clamp does not wind up the error register.

## Tests

You run the testbenches with `python3 -m pytest -v tests/test_rtl.py`. Each testbench in `tests/rtl/` is compiled with Icarus (`iverilog -g2012`) and prints one `PASS` or `FAIL` line for each check and a closing `SUMMARY` line. The test fails on a stray output line, a missing summary, a count that disagrees or a check that is missing from its expected list. The suite also runs Verilator lint (`-Wall`) on `rtl/` and takes 8 to 13 s.

| Testbench | Checks |
|---|---|
| tb_modulator | the ratios of 65536 periods sum to 65536·NINT + NFRAC, ratios stay within NINT and NINT + 1 inside 28 to 31, the lateness of every fb edge tracks the residue latched one edge before, NINT outside 28 to 30 is held |
| tb_dtc_path | \|code − gain × residue\| ≤ 1 step on 20000 random residues with a mean error under 0.01, constant products of 10.254 and 11.375 steps come out on average, clamp at 127, gain 0, the code changes only on falling ref_clk |
| tb_tdc_capture | every count from 0 to 16 with both signs, ±1 at count 0 and ±33 at count 16, a bubble costs one step, a cycle without done is flagged |
| tb_loop_filter | presets, proportional step, integral ramp against a fixed-point model, α and β told apart by unequal values, hold without a conversion, saturation at both ends without wrapping |
| tb_loop | presets through the top, first code 68, a late fb lowers the fine code by α × 3.5 steps exactly one cycle after done, the code follows the residue |

Each planted bug in `tests/rtl/bugs/` is a patch whose first lines say it is a deliberate test bug. The suite applies it to a copy of `rtl/` and requires the named check to fail.

| Patch | Check that must fail |
|---|---|
| tdc_sign_swapped | tb_tdc_capture zero_reference_led |
| tdc_dead_zone | tb_tdc_capture zero_feedback_led |
| filter_alpha_beta_swapped | tb_loop_filter alpha_first_step |
| dtc_rising_edge | tb_dtc_path falling_edge_only |
| dtc_no_error_feedback | tb_dtc_path error_feedback_fraction |
| modulator_residue_uncomplemented | tb_modulator residue_alignment |

The RTL has been read by Yosys (`read_slang`, generic `synth`) without errors, about 3150 generic cells with the 16 × 16 DTC multiplier as the largest part. It has not been through the OpenROAD flow.
