# Bypass: slow byp_clk from a bare flip-flop

The first bypass deck drove the divider's bypass input from the Q of a bare
sky130_fd_sc_hd__dfxbp_1 (Q_N to D), through the 20 fF route. The four phases sat 87.86 and
92.14 degrees apart, 2.145 degrees from quadrature at tt, against the 2 degree bound of the
byp_phase row (schematic, `signoff sim signoff/clavenn.toml bypass --corner tt` at 62e8e7d).

The divider's bypass split (an inverter and a pass gate into the NOR inputs) and the route are a
heavy load for a size-1 output. byp_clk rose in 507 ps (10 to 90 %) and fell in 205 ps, so its
half-supply points gave a 49.0 % clock, and the divider turns a duty error into a quadrature
error of 180 degrees times the error.

The flow puts a buffer on every output port (`MIN_BUF_CELL_AND_PORTS`, sky130_fd_sc_hd__buf_4 on
sky130hd), so the deck now builds byp_clk as the flow will: a buf_4 on ref_clk's input port, the
toggle flip-flop with the chip reset (dfrtp_1, byp_sel gating its input through a nor2b_1) and a
buf_4 on the byp_clk port. byp_clk is then a 50.1 % clock and the phases are within 0.1 degree of
quadrature at every corner. The logic's flow must keep that port buffer (or one of at least
buf_4's drive) on byp_clk.

| Corner | Spacing (deg) | byp_phase_err_deg | byp_duty_err_pct | byp_ratio | byp_clk duty (%) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 89.943 to 90.061 | 0.061 | 0.023 | 4.00005 | 50.08 | 148 |
| ss | 89.907 to 90.095 | 0.095 | 0.050 | 4.00008 | 50.14 | 129 |
| ff | 89.971 to 90.033 | 0.033 | 0.007 | 3.99993 | 50.00 | 141 |

The figures are from the schematic with wire loads, by `signoff sim signoff/clavenn.toml bypass
--corner C` at 36afcb8, worst of the 45 and 55 % reference, which give the same byp_clk because
the flip-flop acts on the rising edges alone. At 50 ps steps the spacing reads within about
0.03 degree and the ratio within 1e-4 (10 ps steps give 0.038 degree at tt).
