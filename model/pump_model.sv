// Charge pump current from the detector pulses, the pump code and the trimmed reference.
`timescale 1ps/1fs
module pump_model (
  input  wire       up,
  input  wire       dn,
  input  wire       cp_en,
  input  wire [4:0] icp,
  input  wire [4:0] rtrim,
  input  wire [1:0] hold,
  input  real       vctrl,
  output real       current,      // A into vctrl
  output integer    held_faults,  // pump enabled or driving while the filter is held
  output integer    code_faults   // unknown code while enabled
);
  `include "case_value.svh"

  real up_unit_a[0:2];            // at 0.40, 0.85 and 1.30 V
  real dn_unit_a[0:2];
  real trim_step;
  integer ratio_code[0:3];        // codes of the DAC's measured departures from Iu (9 + code)
  real ratio[0:3];
  real gain_width_ps[0:3];
  real gain[0:3];

  initial begin
    current = 0.0;
    held_faults = 0;
    code_faults = 0;
    up_unit_a[0] = case_value("pump_up_ua_v040") * 1e-6;
    up_unit_a[1] = case_value("pump_up_ua_v085") * 1e-6;
    up_unit_a[2] = case_value("pump_up_ua_v130") * 1e-6;
    dn_unit_a[0] = case_value("pump_dn_ua_v040") * 1e-6;
    dn_unit_a[1] = case_value("pump_dn_ua_v085") * 1e-6;
    dn_unit_a[2] = case_value("pump_dn_ua_v130") * 1e-6;
    gain_width_ps[0] = 30.0;
    gain_width_ps[1] = 100.0;
    gain_width_ps[2] = 300.0;
    gain_width_ps[3] = 600.0;
    gain[0] = case_value("pump_gain_t030");
    gain[1] = case_value("pump_gain_t100");
    gain[2] = case_value("pump_gain_t300");
    gain[3] = case_value("pump_gain_t600");
    trim_step = case_value("rtrim_step");
    ratio_code[0] = 0;
    ratio_code[1] = 10;
    ratio_code[2] = 20;
    ratio_code[3] = 31;
    for (int i = 0; i < 4; i = i + 1)
      ratio[i] = case_value($sformatf("pump_code_ratio_c%02d", ratio_code[i]));
  end

  // The DAC's current over Iu (9 + code), interpolated between the measured codes
  function automatic real code_ratio(input [4:0] code);
    integer i;
    i = 0;
    while (i < 2 && code > ratio_code[i + 1])
      i = i + 1;
    code_ratio = ratio[i] + (ratio[i + 1] - ratio[i]) * (code - ratio_code[i])
                 / (ratio_code[i + 1] - ratio_code[i]);
  endfunction

  // The pump reference resistor is of the filter's type and trimmed with it, so Icp R holds.
  // Each side's unit is interpolated in vctrl between the bench's points and held past them.
  function automatic real side_amps(input bit up_side, input [4:0] code, input [4:0] trim,
                                    input real v);
    real low, high, x, unit;
    x = (v < 0.85) ? (v - 0.40) / 0.45 : (v - 0.85) / 0.45;
    x = (x < 0.0) ? 0.0 : (x > 1.0) ? 1.0 : x;
    low = up_side ? up_unit_a[v < 0.85 ? 0 : 1] : dn_unit_a[v < 0.85 ? 0 : 1];
    high = up_side ? up_unit_a[v < 0.85 ? 1 : 2] : dn_unit_a[v < 0.85 ? 1 : 2];
    unit = low + (high - low) * x;
    side_amps = unit * (9.0 + code) * code_ratio(code) / (1.0 + trim * trim_step);
  endfunction

  function automatic real icp_amps(input [4:0] code, input [4:0] trim);
    icp_amps = (side_amps(1'b1, code, trim, vctrl) + side_amps(1'b0, code, trim, vctrl)) / 2.0;
  endfunction

  // CHARGE AGAINST PHASE ERROR
  // The pump bench gives the net charge of a lone up or down pulse of width t as g(t) Icp t.
  // Each side's current flows while the pulse lasts and the rest of the charge, (g - 1) Icp t,
  // follows in a short pulse when it ends. g is interpolated in log t and held past the ends.
  localparam real TAIL_PS = 20.0;

  function automatic real charge_gain(input real width_ps);
    integer i;
    real x;
    if (width_ps <= gain_width_ps[0])
      charge_gain = gain[0];
    else if (width_ps >= gain_width_ps[3])
      charge_gain = gain[3];
    else begin
      i = 0;
      while (width_ps > gain_width_ps[i + 1])
        i = i + 1;
      x = $ln(width_ps / gain_width_ps[i]) / $ln(gain_width_ps[i + 1] / gain_width_ps[i]);
      charge_gain = gain[i] + (gain[i + 1] - gain[i]) * x;
    end
  endfunction

  real lone_start_ps;
  real lone_sign;
  real tail_a;
  integer tail_count;

  initial begin
    lone_start_ps = 0.0;
    lone_sign = 0.0;
    tail_a = 0.0;
    tail_count = 0;
  end

  task automatic tail(input real amps);
    tail_a = tail_a + amps;
    tail_count = tail_count + 1;
    drive();
    #(TAIL_PS);
    tail_a = tail_a - amps;
    tail_count = tail_count - 1;
    if (tail_count == 0)
      tail_a = 0.0;
    drive();
  endtask

  task automatic drive();
    if (cp_en === 1'b1 && (^icp === 1'bx || ^rtrim === 1'bx)) begin
      code_faults = code_faults + 1;
      current = 0.0;
    end else if (cp_en === 1'b1)
      current = (up ? side_amps(1'b1, icp, rtrim, vctrl) : 0.0)
              - (dn ? side_amps(1'b0, icp, rtrim, vctrl) : 0.0) + tail_a;
    else
      current = 0.0;
  endtask

  always @(up or dn or cp_en or icp or rtrim) begin
    if (lone_sign != 0.0 && !(up ^ dn) && cp_en === 1'b1 && ^icp !== 1'bx && ^rtrim !== 1'bx)
      fork
        tail(lone_sign * icp_amps(icp, rtrim) * ($realtime - lone_start_ps)
             * (charge_gain($realtime - lone_start_ps) - 1.0) / TAIL_PS);
      join_none
    if (up ^ dn) begin
      if (lone_sign == 0.0)
        lone_start_ps = $realtime;
      lone_sign = up ? 1.0 : -1.0;
    end else
      lone_sign = 0.0;
    drive();
  end

  // HELD FILTER
  // cp_en and hold may change on one logic edge, so they are compared a picosecond later.
  always @(cp_en or hold or up or dn) begin
    #1;
    if (^hold !== 1'bx && hold != 2'd0 && cp_en !== 1'b0) begin
      held_faults = held_faults + 1;
      $display("%0t ps: ASSERT pump enabled (cp_en %b) while hold = %b", $realtime, cp_en, hold);
    end
  end
endmodule
