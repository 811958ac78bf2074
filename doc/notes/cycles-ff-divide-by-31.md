# Ten-cycle run at ff: one feedback period of 31 oscillator cycles

In the sign-off run of 502b132 (run E in the README) the ten-cycle run at ff counted 32, 31, 32,
32, 32, 32, 32, 32, 32 and 32 oscillator cycles between consecutive feedback edges, so the
divider chain (CML /2, the fifth converter, tspc16) once divided by 31. At tt and ss every count is
32, and the same run at ff passed at 103aaf5.

Two blocks of that chain changed since: tspc16 (a restoring inverter on its clock input, the reset
NAND moved off the second slave) and the converters (a cross-coupled latch with an interpolating
output). With either block put back to its previous netlist and the other left new, the same bench
at ff counts 32 in all ten cycles (runs `/work/runs/lead2/cyc_oldtspc_ff`, 32.5 mW, and
`/work/runs/lead2/cyc_oldiqbuf_ff`, 31.4 mW). The miss therefore comes from the new converter
driving the new divider input. Neither block's own bench shows it: iqbuf_fmax (loaded by tspc16)
reads 8.8 GHz at ff, and tspc16_fmax 4.71 GHz.

Not yet found: which edge goes wrong. The suspects are a runt pulse from the interpolating output
(its two inverters fight during the transition) that the lighter restoring inverter now passes,
and the restorer's raised threshold, which shortens the high phase it sees at ff. The next run
saves the converter's output and tspc16's restored clock over the ten cycles at ff. The row stays
on the pending list until the chain counts 32 at every corner; the blocks are kept because each
old netlist fails at ss, 1.71 V and -40 C (the crossings document).
