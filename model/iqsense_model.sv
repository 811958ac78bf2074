// Duty and quadrature sensor: clocked decisions on the trimmed errors, with a comparator offset.
`timescale 1ps/1fs
module iqsense_model (
  input  wire       iq_sense_en,
  input  wire       iq_swap,
  input  wire       iq_sample,
  input  wire [2:0] trimd,
  input  wire [2:0] trimq,
  output reg        iq_dec_duty,
  output reg        iq_dec_quad
);
  `include "case_value.svh"

  real duty_base, duty_step, duty_offset;
  real quad_base, quad_step, quad_offset;
  real decide_ps;

  initial begin
    iq_dec_duty = 1'b0;
    iq_dec_quad = 1'b0;
    duty_base = case_value("iq_duty_base_pct");
    duty_step = case_value("iq_duty_step_pct");
    duty_offset = case_value("iq_duty_offset_pct");
    quad_base = case_value("iq_quad_base_deg");
    quad_step = case_value("iq_quad_step_deg");
    quad_offset = case_value("iq_quad_offset_deg");
    decide_ps = case_value("iq_decide_ns") * 1e3;
  end

  // Error of each trim code. While iq_swap is high the comparator sees its inputs the other way
  // round, so its decision is inverted and its offset keeps its sign.
  function real duty_error(input [2:0] code);
    duty_error = duty_base + duty_step * code;
  endfunction

  function real quad_error(input [2:0] code);
    quad_error = quad_base + quad_step * code;
  endfunction

  reg duty_next;
  reg quad_next;

  always @(posedge iq_sample)
    if (iq_sense_en === 1'b1) begin
      duty_next = ((iq_swap ? -duty_error(trimd) : duty_error(trimd)) + duty_offset) > 0.0;
      quad_next = ((iq_swap ? -quad_error(trimq) : quad_error(trimq)) + quad_offset) > 0.0;
      #(decide_ps);
      iq_dec_duty = duty_next;
      iq_dec_quad = quad_next;
    end

  always @(negedge iq_sense_en) begin
    iq_dec_duty = 1'b0;
    iq_dec_quad = 1'b0;
  end
endmodule
