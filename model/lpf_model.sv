// Second-order loop filter and its hold ladder, solved in closed form between events.
`timescale 1ps/1fs
module lpf_model (
  input  wire [1:0] hold,
  input  wire [4:0] rtrim,
  input  real       current,   // A from the pump
  output real       vctrl,     // mean over the next refresh interval
  output real       vc1        // integrating capacitor's voltage now
);
  `include "case_value.svh"

  real r0_ohm;
  real c1_f;
  real c2_f;
  real trim_step;
  real level[1:3];
  real hold_tau_s;
  real refresh_ps;

  // STATE AT t0
  real t0_s;
  real v_now;
  real v1_now;
  real i_now;
  reg  [1:0] hold_now;
  reg  [4:0] trim_now;
  integer generation;

  initial begin
    r0_ohm = case_value("lpf_r_kohm") * 1e3;
    c1_f = case_value("lpf_c1_pf") * 1e-12;
    c2_f = case_value("lpf_c2_pf") * 1e-12;
    trim_step = case_value("rtrim_step");
    level[1] = case_value("lpf_hold_065_v");
    level[2] = case_value("lpf_hold_085_v");
    level[3] = case_value("lpf_hold_105_v");
    hold_tau_s = case_value("lpf_hold_tau_ns") * 1e-9;
    refresh_ps = case_value("model_refresh_ps");
    v_now = case_value("lpf_start_v");
    v1_now = v_now;
    i_now = 0.0;
    hold_now = 2'd0;
    trim_now = 5'd0;
    t0_s = 0.0;
    generation = 0;
    vctrl = v_now;
    vc1 = v_now;
  end

  function real resistance(input [4:0] trim);
    resistance = r0_ohm * (1.0 + trim * trim_step);
  endfunction

  // CLOSED FORM
  // Released, the total charge ramps with the pump current and the voltage across R relaxes with
  // R C1 C2 / (C1 + C2). Held, the ladder drives C1 directly and vctrl follows within R C2, which
  // is far shorter than the ladder's own settling, so both move together.
  task automatic evolve(input real dt, output real v, output real v1, output real v_mean);
    real total, tau, d0, dinf, d, dmean, q0, e, span;
    span = refresh_ps * 1e-12;
    if (hold_now != 2'd0) begin
      e = $exp(-dt / hold_tau_s);
      v = level[hold_now] + (v_now - level[hold_now]) * e;
      v1 = v;
      v_mean = level[hold_now] + (v - level[hold_now]) * hold_tau_s / span * (1.0 - $exp(-span / hold_tau_s));
    end else begin
      total = c1_f + c2_f;
      tau = resistance(trim_now) * c1_f * c2_f / total;
      dinf = i_now * resistance(trim_now) * c1_f / total;
      q0 = c2_f * v_now + c1_f * v1_now + i_now * dt;
      d0 = v_now - v1_now;
      d = dinf + (d0 - dinf) * $exp(-dt / tau);
      v = (q0 + c1_f * d) / total;
      v1 = (q0 - c2_f * d) / total;
      dmean = dinf + (d - dinf) * tau / span * (1.0 - $exp(-span / tau));
      v_mean = (q0 + i_now * span / 2.0 + c1_f * dmean) / total;
    end
  endtask

  function automatic bit moving();
    real tau, dinf;
    if (hold_now != 2'd0)
      moving = (v_now - level[hold_now] > 1e-6) || (level[hold_now] - v_now > 1e-6);
    else begin
      dinf = i_now * resistance(trim_now) * c1_f / (c1_f + c2_f);
      moving = (i_now != 0.0) || ((v_now - v1_now) - dinf > 1e-7) || (dinf - (v_now - v1_now) > 1e-7);
    end
  endfunction

  task automatic advance();
    real now_s, v, v1, v_mean;
    now_s = $realtime * 1e-12;
    evolve(now_s - t0_s, v, v1, v_mean);
    t0_s = now_s;
    v_now = v;
    v1_now = v1;
  endtask

  task automatic publish();
    real v, v1, v_mean;
    evolve(0.0, v, v1, v_mean);
    vctrl = v_mean;
    vc1 = v1_now;
  endtask

  task automatic refresh(input integer mine);
    #(refresh_ps);
    if (mine == generation) begin
      advance();
      publish();
      generation = generation + 1;
      if (moving())
        fork
          refresh(generation);
        join_none
    end
  endtask

  always @(current or hold or rtrim) begin
    advance();
    i_now = current;
    hold_now = (^hold === 1'bx) ? 2'd0 : hold;
    trim_now = (^rtrim === 1'bx) ? 5'd0 : rtrim;
    publish();
    generation = generation + 1;
    if (moving())
      fork
        refresh(generation);
      join_none
  end
endmodule
