# Behavioural loop beside the transistor loop

The loop bench runs the model's ngspice engine beside every transistor run: the Verilog-A DCO built with OpenVAF, the behavioural MMD, DTC, PFD and TDC of `model/behav/`, and the same logic through d_cosim. The behavioural blocks take this corner's gains from the bench's own gain runs: the DCO frequency at the preset and its fine gain, the DTC delay at code 0 and its delay at 21 codes (interpolated to all 128), and the TDC step. The reference is read from a file of edge times, so the behavioural loop is placed exactly as the transistor loop is, with its own fb run and open-loop placement run, and starts from the same presets and the same initial error. The bench prints the largest difference of the two error sequences as a share of the initial error (loop.step_error_pct, row model_agreement, 20 % at most).

## First runs

With a uniform behavioural TDC (count = floor(|interval| / step)) the first runs gave 9.79 % at ss (commit 18551bd), 19.86 % at tt (commit 8b81bae) and 20.94 % at ff (commit e31c922). The transistor TDC read one count more than the behavioural one at the same error, for example 13 against 11 half steps at 40 ps at ff, so it corrected harder in the first cycles. Its first threshold sits near half a step (the block fits find 3.9 ps at tt against an 8.6 ps step).

## Threshold offset

The TDC gain run now makes 16 conversions. The first six, at 30, 60 and 90 ps of both signs, set the step as before, so the loop's coefficients do not change. All of them together give the offset c of a TDC whose count is floor(|interval| / step + c), as the mean of count + 1/2 - |interval| / step, and the behavioural TDC takes c. Rerun on the saved transistor responses with c = 0.5, the behavioural loop differs by 15.0 % at tt and 14.8 % at ff. Those two figures are hand runs of `behav_response` with the gains read from the runs above, not bench runs.
