# Logic: reset test read 40 unknown outputs

The first Icarus reset test held rst_n low from time zero and read 40 of the 46 output bits of
clavenn_ctrl as X, during reset and after it.

Every flop resets on `negedge` of its reset, and a variable that starts at 0 gives no edge. The
toggle flop that makes the logic clock did reset, on the first edge of ref_clk, but it then held
the logic clock low, so the reset synchroniser never saw a clock or a reset edge and stayed X,
and with it every flop below it. On silicon the reset is a level and this does not happen.

The testbench now starts with rst_n high and pulls it low before the first reference edge, as a
power-on reset does. The test then reads 0 unknown outputs. Removing the reset of hold in a copy
of the sequencer makes it read 2, and a sequencer that never leaves its reset state stops the
test with a non-zero exit.

Run: `mkdir -p build && iverilog -g2012 -o build/logic_reset.vvp benches/logic_reset_tb.sv rtl/*.sv && vvp -n build/logic_reset.vvp`.
