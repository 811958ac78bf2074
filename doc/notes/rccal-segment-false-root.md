# Time-constant trim: false root of short xhigh_po segments

The first trimmed filter had its five segments in xhigh_po_5p73, 0.65 to 5.8 um long, so that they
would track the six xhigh_po units of R. In the `lpf` bench at ss the operating point put the node
below C1 at 6.7 V and the top of the segments at 70 V, and the hold and release then ran from
there (release step -57 mV).

The kit's xhigh_po body has a voltage term that turns the resistance negative beyond a voltage that
scales with its length: about 70 V for the 4.37 um unit of R, but about 5 V for a 0.65 um segment.
A segment whose switch is open is held only through resistors, so Newton found the negative branch.

We made the segments high_po_5p73 (high_po has no voltage term), 0.97 to 34.75 um, in the filter,
high_po_2p85 three times over in the pump reference and high_po_1p41 twelve times over in the
sensor. high_po moves with temperature where xhigh_po does not, so the segments' share of R is
2 % lower at ff (-40 C) and 4 % higher at ss (125 C) than at tt. The step is therefore sized at
2.39 % of R at tt, which keeps it under 2.5 % at ss and still reaches tau2 = 0.25 us at code 31
at ff (R 7.88 kohm, C1 31.7 pF).

Run: `signoff sim signoff/clavenn.toml lpf --corner ss` on the working tree before commit f89b03e
(xhigh_po segments, not committed) and at f89b03e (release step 0.46 mV, hold error 2.86 mV).
