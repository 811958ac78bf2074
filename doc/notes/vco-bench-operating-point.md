# Oscillator bench: operating point needs a hint

With the bias block's varactor buffer and the oscillator in one deck, the operating point failed
plain Newton iteration, and gmin stepping printed "out of range for cosh" from the kit varactor,
which voids a sign-off run. Each block on its own converged.

**Cause.** The first Newton iterations start from zero on vvar, the follower's feedback and the
varactor gates, and reach trial points where the varactor's log(cosh()) term overflows.

**Fix.** The bench sets `.nodeset v(vvar)` to 0.625 of vdd, near the ladder tap. The operating
point then converges without stepping at every corner.
