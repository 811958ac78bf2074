# Settling run: PFD state left by the operating point

**Seen.** The settling bench was first run on the PFD without its `pd` input, with a trial fit
(150 MHz/V, code 12) at tt. The operating point left DN high and UP low. When the pump was
enabled, DN pulled vctrl from 0.85 V to 0.49 V before the first feedback edge. The first
reference edge (545 ps ahead of the feedback) only cleared DN, and the next feedback edge set DN
again, so the detector saw the feedback 6.1 ns ahead. vctrl then swung between 0.07 and 0.50 V
and the phase error was -4442 ps after 100 ns.

**Cause.** The dynamic flip-flops hold whatever state the operating point chose. A stale DN
swallows the first reference edge, and the loop starts a full cycle wrong.

**Fix.** The PFD now has `pd`, which resets both flip-flops. The bench holds pd high from the start
and releases it, with the pump's enable, 1 ns before the first reference edge. It stops with an
error on a PFD without pd. With the same trial fit, the run starts at 540 ps and the phase error
falls steadily through zero after about 140 ns.
