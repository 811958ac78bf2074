// Logic clock at half the reference, bypass clock and reset synchronisers.
module clavenn_clock (
  input  logic ref_clk,
  input  logic rst_n,
  input  logic pd,
  input  logic byp_sel,
  output logic logic_clock,
  output logic byp_clk,
  output logic reset_n,
  output logic run_reset_n,
  output logic heartbeat
);

  // DIVIDE BY TWO
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) logic_clock <= 1'b0;
    else        logic_clock <= ~logic_clock;
  end

  // Second toggle flop for the divider's bypass input. It runs only while byp_sel is high and
  // stops low, so the divider sees whole 50 % cycles whatever the reference's duty.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) byp_clk <= 1'b0;
    else        byp_clk <= byp_sel & ~byp_clk;
  end

  // RESET RELEASE
  // Both resets assert at once and release on the logic clock. pd also resets the run logic
  // (sequencer, calibration, lock detection) but leaves the registers and the SPI port alone.
  logic reset_stage, run_stage, run_clear_n;

  assign run_clear_n = rst_n & ~pd;

  always_ff @(posedge logic_clock or negedge rst_n) begin
    if (!rst_n) {reset_n, reset_stage} <= 2'b00;
    else        {reset_n, reset_stage} <= {reset_stage, 1'b1};
  end

  always_ff @(posedge logic_clock or negedge run_clear_n) begin
    if (!run_clear_n) {run_reset_n, run_stage} <= 2'b00;
    else              {run_reset_n, run_stage} <= {run_stage, 1'b1};
  end

  // HEARTBEAT FOR THE WATCHDOG
  logic [1:0] beat;

  always_ff @(posedge logic_clock or negedge reset_n) begin
    if (!reset_n) beat <= 2'd0;
    else          beat <= beat + 2'd1;
  end

  assign heartbeat = beat[1];

endmodule
