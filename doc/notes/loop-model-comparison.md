# Behavioural loop beside the transistor loop

The loop bench runs the model's ngspice engine beside every transistor run: the Verilog-A DCO built with OpenVAF, the behavioural MMD, DTC, PFD and TDC of `model/behav/`, and the same logic through d_cosim. The behavioural blocks take this corner's gains from the bench's own gain runs: the DCO frequency at the preset and its fine gain, the DTC delay at code 0 and its delay at 21 codes (interpolated to all 128), and the TDC step. The reference is read from a file of edge times, so the behavioural loop is placed exactly as the transistor loop is, with its own fb run and open-loop placement run, and starts from the same presets and the same initial error. The bench prints the largest difference of the two error sequences as a share of the initial error (loop.step_error_pct, row model_agreement, 20 % at most).

## First runs

With a uniform behavioural TDC (count = floor(|interval| / step)) the first runs gave 9.79 % at ss (commit 18551bd), 19.86 % at tt (commit 8b81bae) and 20.94 % at ff (commit e31c922). The transistor TDC read one count more than the behavioural one at the same error, for example 13 against 11 half steps at 40 ps at ff, so it corrected harder in the first cycles. Its first threshold sits near half a step (the block fits find 3.9 ps at tt against an 8.6 ps step).

## Attempts at the TDC model

Three behavioural TDCs were tried against the saved transistor responses at tt (commit 8b81bae) and ff (commit e31c922), by hand runs of `behav_response` with the gains of those runs. None is a bench run.

| Behavioural TDC | tt | ff |
|---|---|---|
| uniform at the step of the coefficients (the bench) | 19.9 % | 21.5 % |
| step and offset c of floor(\|interval\| / step + c) fitted over 16 conversions (7.82 ps and 0.41 at tt, 7.08 ps and 0.90 at ff) | 19.2 % | 22.4 % |
| the step of the coefficients with c = 0.5, the first threshold at half a step as the block fits find it | 15.0 % | 14.8 % |

The 16-conversion fit was first put in the bench as a mean of count + 1/2 - |interval| / step at the step of the coefficients. In the CI run of commit 40e1fd5 that mean came out at 1.12 steps at tt and 1.32 at ff, because the first thresholds of the transistor TDC lie closer together than its mean step, and the bench stopped on its own plausibility check at tt and ff. The bench was put back to the uniform TDC. Only the third model keeps both corners under 20 %, but the loop bench does not measure the first threshold itself, so it is not used yet, and the row model_agreement stays open at ff.
