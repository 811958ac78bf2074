# Pump bench: the PFD's inputs as the loop drives them

The pump bench drove both PFD inputs from kit buffers (sky130_fd_sc_hd__buf_4) with edges of about
100 ps. In the loop the reference comes through refbuf (about 30 ps at tt) and the feedback through
the divider's output stage (36 ps rise at tt, 44 ps at ss). The settling run showed that the slope
of fb_clk alone moves the settled phase by about 27 ps at ss (the note on the settling bench's
feedback edge), so the offset row read the detector under other edges than the loop gives it.

The bench now feeds each chain's reference through a kit buffer into its own refbuf, and its
feedback from a source standing for the last toggle stage's output through the divider's own output
stage (the same devices as the settling bench, `benches/feedback_stage.py`), each with the loads
of the top level.

**Seen.** The two paths differ in delay by 120 ps at tt and 167 ps at ss (the feedback is quicker).
With one fixed wait on the feedback source, the offset chains at ss ran with the feedback 92 ps
ahead, and the offset read 43.9 ps (`signoff sim signoff/clavenn.toml pump --corner ss` on the tree of commit 21789a6 with the new drivers but before the fix, a version not kept), because the
up and down currents differ by a few percent over such a long pulse.

**Fix.** A two-cycle run of one chain measures the difference at the corner, the feedback source
then waits for it, and the edges reach the PFD within 0.6 ps of each other. The offset takes out
what is left, as Icp times the measured lead. The bench prints the wait (`feedback_wait_ps`).

**Seen too.** With the new drivers the operating point of the offset deck at tt failed gmin and
source stepping, and the transient operating point that followed dropped the filters' initial
conditions, so every chain started near 8 mV. The same failure once gave the second attempt of the
pump plausible but wrong offsets. The decks now run with gmin at 1e-11 S, which converges, and
the bench fails when a chain does not start within 50 mV of its level.

| Row | tt | ss | ff |
|---|---|---|---|
| pump_offset, 0.40 / 0.85 / 1.30 V (ps) | 12.6 / -0.5 / 2.7 | 9.6 / -12.3 / -2.6 | 8.5 / -1.7 / -0.7 |
| pump_charge_gain | 0.930 | 0.960 | 0.890 |

Runs of `signoff sim signoff/clavenn.toml pump` with `--corner tt`, `ss` and `ff` at commit c988dc9. Against the kit-buffer edges (the note on the
pump's third attempt) the offset curve moved by about +5 ps at tt and stayed within 4 ps at ss;
its spread over the window, 13 ps at tt and 22 ps at ss, is unchanged, so the row stays open.

**Step.** The figures above were read with every step held under 20 ps and the default tolerances,
which was not converged. With the step following the local error (the note on the CPU time of the
pump bench), and within 0.3 ps and 0.001 of fixed steps of 2.5 and 5 ps:

| Row | tt | ss | ff |
|---|---|---|---|
| pump_offset, 0.40 / 0.85 / 1.30 V (ps) | 7.8 / -6.1 / -1.2 | 9.8 / -9.6 / 2.9 | 7.1 / -1.2 / 1.8 |
| pump_charge_gain | 0.938 | 0.955 | 0.892 |

Runs of the same command at commit bf8ffeb. The offset then meets 10 ps at every
corner, by 0.2 ps at ss. The spread over the window is 14 ps at tt and 19 ps at ss.
