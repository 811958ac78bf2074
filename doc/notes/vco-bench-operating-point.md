# Oscillator bench: operating point needs a hint

With the bias block's varactor buffer and the oscillator in one deck, the operating point failed
plain Newton iteration, and gmin stepping printed "out of range for cosh" from the kit varactor,
which voids a sign-off run. Each block on its own converged.

**Cause.** The first Newton iterations start from zero on vvar, the follower's feedback and the
varactor gates, and reach trial points where the varactor's log(cosh()) term overflows.

**Fix.** The bench sets `.nodeset v(vvar)` to 0.625 of vdd, near the ladder tap. The operating
point then converges without stepping at every corner.

With the bandgap in the bias block (the note on the oscillator's amplitude loop and varactor bias
from the bandgap, a wiring not adopted yet), Newton alone no longer converges at ff, and the
dynamic gmin stepping that follows prints "out of range for cosh" again, which voids the ff run
(`signoff sim signoff/clavenn.toml vco --corner ff` in the copy of the project that note describes). The bias block alone needs gmin stepping at ff with or without the
bandgap, but only with it does the stepping pass the varactor through the overflow. Nodesets on
vvar, the varactor gates, the bandgap's core nodes and its outputs, a larger iteration limit and a
gmin of 0.1 nS each left the same error. Skipping gmin stepping for source stepping cleared the
first operating point at ff but failed at others (tt with en low). The bias block's own operating
point at ff must converge by Newton before the wiring can go in.
