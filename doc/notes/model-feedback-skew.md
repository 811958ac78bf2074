# Model: a feedback skew larger than its base delay dropped edges

A logic-bench case of a loop that never settles moved the feedback edge by 1.15 phase windows
either way on alternate cycles from the start (892 ps at ss). The model's vctrl then ran away to
18 V and the loop locked 10.8 us later, where lock wait was expected to end in cal_fail.

**Cause.** The model delays each feedback edge by 500 ps plus or minus the skew. Above 500 ps the
minus side is a negative delay, which drops the edge, so the detector saw half the feedback
frequency and pumped up without end. The window suite's loss-of-lock cases already used skews of
674 ps (tt) and 892 ps (ss) and passed only because a dropped edge also loses lock.

**Fix.** The base delay is 1500 ps, above every skew in use. With it the same case holds vctrl at
0.959 V with every window dirty, and the lock wait ends in cal_fail 1023 logic cycles after the
loop closed at every corner.

Runs: the runaway in a cold start of the model at ss with the skew applied, on the tree just
before 3c97d86; the fix in `signoff sim signoff/clavenn.toml logic --corner tt` at 3c97d86, model
with the real logic.
