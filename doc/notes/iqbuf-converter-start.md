# iqbuf: converters that keep no start-up state

Each CML phase pair now enters one NMOS differential pair, DC-coupled, with 1.9 k loads and a
tail of 20 units of a resistor-set bias diode. Its outputs swing from vdd down to about 0.63 V.
Three converters hang on each pair (two outputs and the divider clock on I, two outputs and a
dummy on Q), so I and Q carry the same load. A converter pulls its output up through one PMOS
and down through an NMOS mirror of a second PMOS on the other pair output. Both edges are timed by
the crossing of the pair outputs, so the duty does not follow an inverter trip. Nothing couples
through a capacitor, so the outputs are right from the first CML cycle. Three inverters drive
each output.

These mirror converters did not toggle at ss, 1.71 V and -40 C and were later replaced by latches
with an interpolating output (see the note "Converters: no output at ss, -40 C, 1.71 V"). The
results below are those of the mirror converters.

## Failure

In the divider's toggle bench at ss (runs of `benches/iqdiv_fmax.sp` on the tree of commit 164299f), clk_i_p missed pulses for the
first 6 ns and again at 4.9 to 5.2 GHz, while clk_q_p and the divider's own outputs were clean.
A run of the same bench with tspc16 on div_clk at 5.0 GHz showed that the side that fails
depends on the start, not on I or Q. clk_i_n was clean from 2 ns, clk_q_p from 5 ns and clk_i_p
only from 8 ns. Every pin already carried two converters (one of them a dummy), so the loads were
equal.

The cause was the old front end, two AC-coupled self-biased inverters per pin. Neither stage
reached the rails at 2.5 GHz at ss. The first stage swung 0.3 to 1.44 V and the second 0.01 to
0.81 V at first, so the duty at each stage was set by the bias of the next coupling capacitor.
That bias starts at the trip point found at DC and moves to its running value through 400 k of
feedback, with a time constant of tens of ns. The second stage of clk_i_p rose from a 0.81 V to a
1.43 V peak over 14 ns, and clk_i_p stayed below 0.44 V until 6 ns.

## Fix

We replaced the front ends with the DC-coupled pairs and converters above and removed the preset
pulse, which is no longer needed. Two trials on the way failed. With 1.5 k loads the pair
swung only 0.5 V at ss, and with 2.5 k it swung 0.8 V, which left the converter's PMOS at about
0.8 V of gate drive. The kit's pfet passes only about 15 uA/um there at ss, so the converter
output stayed between 0.65 and 0.9 V and no output toggled. The 1.9 k loads with twice the tail
current bring the low level near 0.6 V. An NMOS mirror of 1:1 gave 41 % duty at ss (its fall
lags the direct rise), and 1.4:1 brings it to about 51 % at 4.8 GHz.

## Results

The `iqbuf_fmax` bench drives the divider from a 0.5 V peak differential sine through 150 ohm a
side, loads each output with a clkinv_4 and 30 fF and div_clk with tspc16, and judges every CML
cycle from 1.5 ns after release. Duty, I-to-Q delay and supply are taken at 4.8 GHz.

| Corner | fmax (GHz) | Duty (%) | I to Q (degree) | Supply (mA) | Power (mW) |
|---|---|---|---|---|---|
| tt | 7.3 | 47.8 to 48.9 | 89.7 | 3.93 | 7.07 |
| ss | 6.0 | 50.5 to 51.5 | 89.8 | 3.49 | 5.97 |
| ff | 8.8 (search ceiling) | 47.1 to 48.0 | 89.8 | 4.61 | 8.72 |

Above fmax the four outputs fail first and div_clk, with its lighter load, still toggles. The
divider's own row (`iqdiv_fmax`) still reads 7.4 GHz at ss with these converters as its load.
