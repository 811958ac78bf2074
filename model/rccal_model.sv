// Time-constant sensor: the replica R C trips a fixed multiple of R(rtrim) C after its start.
`timescale 1ps/1fs
module rccal_model (
  input  wire       rc_start,
  input  wire [4:0] rtrim,
  input  wire       afe_pd,
  output reg        rc_trip
);
  `include "case_value.svh"

  real k;
  real r0_ohm;
  real c_f;
  real trim_step;
  integer generation;

  initial begin
    rc_trip = 1'b0;
    generation = 0;
    k = case_value("rccal_k");
    r0_ohm = case_value("lpf_r_kohm") * 1e3;
    c_f = case_value("lpf_c1_pf") * 1e-12;
    trim_step = case_value("rtrim_step");
  end

  function real trip_ps(input [4:0] code);
    trip_ps = k * r0_ohm * (1.0 + code * trim_step) * c_f * 1e12;
  endfunction

  task automatic time_out(input integer mine, input real delay);
    #(delay);
    if (mine == generation)
      rc_trip = 1'b1;
  endtask

  // The trim code is taken at the start; an unknown code never trips.
  always @(rc_start or afe_pd) begin
    generation = generation + 1;
    rc_trip = 1'b0;
    if (rc_start === 1'b1 && afe_pd === 1'b0 && ^rtrim !== 1'bx)
      fork
        time_out(generation, trip_ps(rtrim));
      join_none
  end
endmodule
