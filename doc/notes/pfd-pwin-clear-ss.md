# PFD: held flag cleared late by pd at ss

With the held flag in place (the note on the runt of the held phase-window flag), the pfd bench
met every row at tt but missed two at ss (run `signoff sim signoff/clavenn.toml pfd --corner ss`,
commit 65f374e):

- pfd_pd_clear read 1.70 V. UP is left high by a stopped feedback, so the flag is set, and pd
  rises at 4 ns. pwin was still high at 5 ns, where the row starts to look.
- pfd_pwin_cleared read 1.78 V. pwin was still falling 0.5 ns after the logic's clear source
  rose, where the bench started to read the cleared level.

The latch lets a set win over a clear, so that no violation is lost. Under pd the set pulse
lasts until UP or DN falls, and at ss the flip-flops' small pd device and the pump's load make
that about 0.5 ns. The flag then takes three more gates to fall. The clear through pwin_clr has
no set to wait for, but at ss it takes 0.5 ns from the logic's source (the kit buf_1 and its
500 ohm feed, keep, flagb through two series pfets, then the latch and the output buffer).

## Fix

- pd is now a third input of the set gate (set = (UP or DN) and win and not pd), with its pfet
  at the rail. pd then cuts the set pulse at once and clears the flag together with keep.
- The bench reads the cleared level from 1.0 ns after the clear source rises, inside the 1.5 ns
  clear pulse. A clear of part of a logic cycle (13.3 ns) leaves ample room for 0.5 ns.

At ss pfd_pd_clear now reads 21 uV and pfd_pwin_cleared 41 uV, and the window edge moved from
397.5 to 412.5 ps with the extra series pfet in the set gate (same command, working tree of
2690203 with the sweep still 21 cycles long).
