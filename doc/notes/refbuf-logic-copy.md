# Reference buffer: the logic copy in power-down

The copy of the reference for the logic (ref_logic) is not gated, because the logic's clock and
its SPI port run in power-down. Its two inverters toggling at the reference rate were the largest
power-down current after the oscillator's divider, 10.75 uA at ss with 153 MHz into the logic's
clock port (16 fF of wire, the clock tree's inv_1 and a port buf_4).

The copy was sized for the divider's bypass input as well, which now comes from the logic's toggle
flip-flop. It now drives only the logic's clock input, so both inverters are half as wide
(0.84/0.42 um and 2/1 um). The gated PFD path is unchanged.

| Corner | refbuf in power-down (uA), before | after | ref_logic rise (ps) | ref_d rise (ps) | ref_d delay (ps) |
|---|---|---|---|---|---|
| tt | 11.05 | 9.13 | 151.6 | 28.83 | 108.9 |
| ss | 10.75 | 8.82 | 177.8 | 35.75 | 141.4 |
| ff | 11.54 | 9.52 | 133.8 | 24.98 | 87.63 |

What is left is mostly the wire and the port's input, charged at the reference rate. The ref_logic
rise at ss was 103 ps before; the logic's port buffer restores the edge. The bypass rows, whose
flip-flop is clocked from ref_logic, read 0.053, 0.021 and 0.022 degrees of phase error and 0.025,
0.035 and 0.007 % of duty error at tt, ss and ff.

Runs, at commit 57eef69, schematic: `signoff sim signoff/clavenn.toml refbuf --corner C --out
build/runs/pdown_refbuf_C` and the same for `bypass`, and for the block's current the pdcur runs
and the block split named in the note on the power-down current by block.
