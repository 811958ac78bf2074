// Run: mkdir -p build && iverilog -g2012 -o build/logic_reset.vvp benches/logic_reset_tb.sv rtl/*.sv && vvp -n build/logic_reset.vvp
`timescale 1ns / 1ps

module logic_reset_tb;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       pd = 1'b0, bypass = 1'b0;
  logic       spi_sclk = 1'b0, spi_csn = 1'b1, spi_mosi = 1'b0;
  logic       vref_ok = 1'b0, fb_clk = 1'b0, pwin = 1'b0, rc_trip = 1'b0;
  logic [3:0] div_state = 4'd0;
  logic       iq_dec_duty = 1'b0, iq_dec_quad = 1'b0;

  logic       spi_miso, bias_pd, afe_pd, vco_en, div_en, buf_en, cp_en, gate;
  logic [3:0] band;
  logic [4:0] icp, rtrim;
  logic [1:0] hold;
  logic       rc_start, byp_sel, byp_clk;
  logic [2:0] trimd, trimq;
  logic       iq_sense_en, iq_swap, iq_sample, pwin_clr, lock, cal_fail, lol;

  clavenn_ctrl dut (.*);

  // 150 MHz reference
  always #3.333 ref_clk = ~ref_clk;

  // OUTPUTS
  localparam int WIDTH = 46;
  logic [WIDTH-1:0] outputs;

  assign outputs = {spi_miso, bias_pd, afe_pd, vco_en, div_en, buf_en, cp_en, gate, band, icp,
                    hold, rtrim, rc_start, byp_sel, byp_clk, trimd, trimq, iq_sense_en, iq_swap,
                    iq_sample, pwin_clr, lock, cal_fail, lol};

  function automatic int unknown_bits(input logic [WIDTH-1:0] value);
    int n = 0;
    for (int i = 0; i < WIDTH; i++) if (value[i] === 1'bx || value[i] === 1'bz) n++;
    return n;
  endfunction

  // CHECK
  logic [WIDTH-1:0] unknown;
  int released;

  initial begin
    if ($bits(outputs) != WIDTH) $fatal(1, "output vector is %0d bits, expected %0d", $bits(outputs), WIDTH);

    // Reset asserts asynchronously before the first reference edge.
    #1 rst_n = 1'b0;
    repeat (20) @(posedge ref_clk);
    #1;
    unknown = '0;
    for (int i = 0; i < WIDTH; i++) if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
    if (unknown_bits(outputs) != 0) $display("unknown in reset: %b", outputs);

    @(negedge ref_clk) rst_n = 1'b1;
    released = 0;
    repeat (40) begin
      @(posedge ref_clk);
      #1;
      for (int i = 0; i < WIDTH; i++) if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
      if (bias_pd === 1'b0) released = 1;
    end
    if (!released) $fatal(1, "the sequencer never left its reset state");

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

  initial begin
    #10000;
    $fatal(1, "reset test timed out");
  end

endmodule
