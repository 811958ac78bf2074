# Loop benches: preset did not converge at the loop's step at tt

In the sign-off run of 68a3f84 the `lock` and `cycles` benches stopped at tt before their loop
runs: the preset's band deck, run at the loop's 5 ps step so that both would carry the same
trapezoidal frequency error, failed with "Timestep too small" on tank_p 1.5 ns after the start-up
kick. The same deck at 4 ps converges at every corner (the `settle` bench runs it there), and at ss
and ff the 5 ps deck converged too.

The preset now runs at its own 4 ps step, and the lock voltage is moved for the loop's coarser
step. Trapezoidal integration lets the tank lose (2 pi f h)^2/12 of its frequency, 0.121 % at 4 ps
and 0.189 % at 5 ps at 4.8 GHz, so vlock rises by 4.8 GHz x 0.068 % / Kvco, about 20 mV at tt.
With it the ten-cycle run at tt counted 32 cycles in each reference cycle and corrected with the
right sign.
