// Bandgap start-up seen by the logic as vref_ok.
`timescale 1ps/1fs
module bias_model (
  input  wire bias_pd,
  output reg  vref_ok
);
  `include "case_value.svh"

  real startup_ps;
  integer generation;

  initial begin
    vref_ok = 1'b0;
    generation = 0;
    startup_ps = case_value("vref_startup_ns") * 1e3;
  end

  task automatic start(input integer mine);
    #(startup_ps);
    if (mine == generation)
      vref_ok = 1'b1;
  endtask

  // A new power-down cancels a start-up still in progress.
  always @(bias_pd) begin
    generation = generation + 1;
    vref_ok = 1'b0;
    if (bias_pd === 1'b0)
      fork
        start(generation);
      join_none
  end
endmodule
