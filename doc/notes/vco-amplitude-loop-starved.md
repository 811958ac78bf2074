# Oscillator: amplitude loop starved on its first sizing

The first amplitude loop held the tail at 2.1 mA and the swing at 0.2 V at tt.

**Cause.** Two things. The 5 V replica sits at vdd less about 1 V, so the comparing pair of
nfet_01v8 left only 0.05 to 0.12 V across its tail sink, which fell into triode. And the pfet_01v8
mirror of 8 um by 0.5 um needed 1.3 V of Vsg for 64 uA. In this kit's bins the long pfet_01v8
is far weaker than its length suggests (8 um by 0.15 um gives 540 uA at the same Vsg).

**Fix.** The comparing pair is nfet_01v8_lvt, the sinks run at lower overdrive (32 um by 1 um),
and the mirror is 0.15 um long. The follower loads of the varactor bias buffer had the same
fault (their input pair sat at 0.11 V of Vds) and are 0.15 um long too.
