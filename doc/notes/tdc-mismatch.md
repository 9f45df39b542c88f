# Mismatch in the first TDC sizing

The first sizing (stop stages 0.8/1.6 µm, start stages 0.6/1.2 µm, tap mutexes 0.6/0.9 µm, input delay chains of 0.6/1.2 µm inverters) passed at the three corners but not over mismatch. The first three mismatch samples of the tdc bench at tt read step_ps 18.7, 16.1 and 21.3 ps, each with a code of zero width, and offset_ps 22.0, 5.4 and -12.9 ps. Samples 4 and 5 were stopped unfinished once the design was being changed.

Single conversions at ±60 ps in the same five samples split the cause three ways. The step added by one stage varied by 1.8 to 2.6 ps rms along the line. The path from the sharp tap of one input to its steering gate, which only that input uses, differed from the other input's by up to 8.7 ps, and that difference moves the code-1 threshold of one sign out and the other in by the same amount. Two chains of six of those inverters alone differed by 3.5 ps rms. The PFD itself offset up against dn by -9, +28, -18, +27 and 0 ps, from the small devices of the kit dfrtp_1 cells.

The line stages and tap mutexes were made twice as wide, with the start stage at 0.69 of the stop stage to keep the 8 ps step, and everything in the input block after the sharp tap three times as wide. The input block and the start stage have changed again since (see tdc-mismatch-fix.md). In the same five samples the stage-to-stage spread fell to 0.9 to 1.6 ps rms and the input path difference to 4.5 ps at most (2.1 ps rms). The power of the PFD and TDC roughly doubled.

The PFD offset stays, because the kit cells are fixed. It shifts the sign boundary and all the thresholds together, so it leaves the code widths alone. It does show in offset_ps, range_ps and sign_errors, which take the interval at the PFD inputs, and in the loop it is a static phase offset.

The bench of that run also had a fine grid that ended at 17.5 steps. In a sample with a large PFD offset the last thresholds of one sign fell beyond it, and the code-density estimate then put them at the end of the grid, which reads as a zero-width code. The grid now runs to about 22 steps, so part of the failing figures above belongs to the bench and not to the circuit.

After the resizing the bench still failed in one of the five samples. Sample 3 read step_ps 21.3 ps and a narrowest code of -0.2 ps, so its sign boundary lay past its first threshold on one side. The wider delay chains had also used up the settling margin of the steering selects, and that, not the position of the sign mutex, was the main cause. tdc-mismatch-fix.md describes the cause and the fix.
