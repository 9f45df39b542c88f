# Kick breakpoints in the DCO sensitivity run

The noise budget takes the DCO's impulse sensitivity from one transient in which the tank gets 40 small differential charge kicks (50 fC, 20 ps long) at 20 phases of the cycle. Each kick's phase step is read from the zero crossings of the swing before and after it.

## Failure

The first fit treated every phase step as the response to the kick alone. Each corner of the kick's PWL source is a breakpoint, and ngspice shortens its time steps there, so the trapezoidal frequency error of the tank (about 0.03 % at the 3.3 ps step limit) drops for a moment and the phase jumps ahead by the same small amount at every kick, whatever its sign. The same effect moved the power-up frequency of the block fit (see the note on the DCO power-up fit). At tt with a 6.5 ps step limit this jump was 5.6e-4 rad against a largest kick response of 0.02 rad. It leaves the rms of the sensitivity nearly alone but lands on its mean, which is what converts flicker noise into phase noise, and the true mean is only about 1e-3 of the peak in this symmetric tank.

## Fix

The kicks now come in pairs of opposite charge at the same phase, four periods apart. The fit takes the sensitivity as a Fourier series (up to the 6th harmonic) multiplied by the charge, and the breakpoint jump as a separate series (up to the 2nd harmonic) that does not change sign with the charge. At tt with the 3.3 ps step limit the separated jump is 1.7e-5 rad and the fit leaves 1.6e-4 rad rms. The rms of the sensitivity read 0.2825 rad/pC at 3.3 ps and 0.2832 rad/pC at 6.5 ps, and its mean 0.23e-3 and 0.74e-3 rad/pC, so the mean is still only resolved to within a few 1e-4 rad/pC. Treat the flicker part of the DCO phase noise as the least certain part of the estimate.

The least-squares fit is also scaled by the rms charge before it is solved. Without that, the charge columns (about 5e-14) sat 13 decades below the breakpoint columns and the solver lost the small harmonics.
