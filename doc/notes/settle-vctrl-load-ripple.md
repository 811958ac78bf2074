# Oscillator preset: vctrl load and the varactor ripple

The preset takes the oscillator's capacitance on vctrl from the charge that the stiff vctrl source
delivers while it ramps 100 mV in 8 ns, less the leakage read just before the ramp.

**Seen.** At tt in band 8 the first reading was 0.078 pF. The source current carries about
1 mA peak of ripple at twice the tank frequency, far above the few uA of the ramp itself.

**Cause.** The charge of that ripple over a window cut mid-cycle is up to about 25 fC at each end,
against about 40 fC of load charge, so the windows, which started and stopped at fixed times,
gave an arbitrary answer.

**Fix.** Both windows now run from one tank edge to another, so they hold whole cycles and the
ripple cancels. On the same run the load reads 0.415 to 0.427 pF for three choices of window,
and the leakage before the ramp is about 1.2 nA.
