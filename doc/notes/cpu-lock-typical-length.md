# CPU time of the typical lock run: 580 ns

The typical lock run went to 620 ns after the first feedback edge once tau2 was trimmed to 0.25 us
(the note on the typical lock run's length). In run J (the sign-off run of 9ea54ff) it read 12.98 ps
against the row's 30 ps. The run now stops at 580 ns.

The earlier points of a transient do not depend on where it stops, so we read run J's own waveform
of that run with the bench's measurement (`loopmeas.loop_figures` on ref_d and fb_clk at half
supply), cut at each length after the first feedback edge (7.4928 ns):

| Length | Phase (ps) | Period (ps) | Last error (ps) | vctrl at the end (V) |
|---|---|---|---|---|
| 500 ns | 29.42 | 1.284 | -19.84 | 0.8024 |
| 540 ns | 22.75 | 1.011 | -14.99 | 0.8101 |
| 560 ns | 19.84 | 0.979 | -12.98 | 0.8131 |
| 580 ns | 17.31 | 0.805 | -11.21 | 0.8154 |
| 600 ns | 14.99 | 0.785 | -9.47 | 0.8174 |
| 620 ns (as run) | 12.98 | 0.638 | -7.96 | 0.8184 |

The cut at 620 ns gives run J's figures to the printed digit. The error falls by about an eighth
every 20 ns. At 560 ns the phase sits at two thirds of its row with nothing to spare, and the
oscillator's bias is still being changed, so we took 580 ns (58 % of the row). The start error
is read at the first cycle and does not change.

Run J's loop run took about 26 minutes of wall time for 627 ns on a shared machine, about 2.3 CPU
seconds per simulated ns by the bench's own `cpu_s` less its preset and short runs. The 40 ns less
saves about 90 to 130 CPU seconds a sign-off run (2.3 to 3.2 s per ns). The lock bench itself was
not rerun with this change.
