// LC oscillator frequency from its band tuning curves, with its step response and start-up drift.
`timescale 1ps/1fs
module vco_model (
  input  wire       vco_en,
  input  wire [3:0] band,
  input  real       vctrl,
  output real       frequency   // Hz, mean over the next refresh interval
);
  `include "case_value.svh"

  localparam int BANDS = 16;
  localparam int MAX_POINTS = 64;

  integer points;
  real volts[0:MAX_POINTS-1];
  real curve[0:BANDS-1][0:MAX_POINTS-1];
  real step_fraction;             // part of a vctrl change that lags
  real step_tau_s;
  real drift_hz;
  real drift_tau_s;
  real refresh_ps;

  // STATE
  real t0_s;
  real settled_hz;    // static curve, lagged by the step response; its lagging part is step_fraction
  real target_hz;
  real drift_now_hz;
  integer generation;
  integer b;
  integer p;

  initial begin
    points = $rtoi(case_value("vco_grid_points") + 0.5);
    if (points < 3 || points > MAX_POINTS)
      $fatal(1, "the case file's tuning grid has %0d points", points);
    for (p = 0; p < points; p = p + 1)
      volts[p] = case_value("vco_grid_start_v") + p * case_value("vco_grid_step_v");
    for (b = 0; b < BANDS; b = b + 1)
      for (p = 0; p < points; p = p + 1)
        curve[b][p] = case_value($sformatf("vco_f_b%02d_v%03d", b, $rtoi(volts[p] * 100.0 + 0.5)));
    step_fraction = case_value("vco_step_fraction");
    step_tau_s = case_value("vco_step_tau_ns") * 1e-9;
    drift_hz = case_value("vco_drift_mhz") * 1e6;
    drift_tau_s = case_value("vco_drift_ns") * 1e-9;
    refresh_ps = case_value("model_refresh_ps");
    t0_s = 0.0;
    settled_hz = 0.0;
    target_hz = 0.0;
    drift_now_hz = 0.0;
    generation = 0;
    frequency = 0.0;
  end

  // TUNING CURVE
  // Straight lines between the band's grid points; past the ends the end segment's slope carries
  // on, so the curve stays monotonic wherever the filter can take vctrl.
  function automatic real static_hz(input [3:0] code, input real v);
    integer i;
    i = 0;
    while (i < points - 2 && v > volts[i + 1])
      i = i + 1;
    static_hz = curve[code][i] + (curve[code][i + 1] - curve[code][i]) * (v - volts[i])
                / (volts[i + 1] - volts[i]);
  endfunction

  function automatic real span_mean(input real tau, input real span);
    span_mean = tau / span * (1.0 - $exp(-span / tau));
  endfunction

  task automatic advance();
    real now_s, dt;
    now_s = $realtime * 1e-12;
    dt = now_s - t0_s;
    settled_hz = target_hz + (settled_hz - target_hz) * $exp(-dt / step_tau_s);
    drift_now_hz = drift_now_hz * $exp(-dt / drift_tau_s);
    t0_s = now_s;
  endtask

  task automatic publish();
    real span;
    span = refresh_ps * 1e-12;
    if (vco_en !== 1'b1 || ^band === 1'bx)
      frequency = 0.0;
    else
      frequency = target_hz + step_fraction * (settled_hz - target_hz) * span_mean(step_tau_s, span)
                  + drift_now_hz * span_mean(drift_tau_s, span);
  endtask

  function automatic bit moving();
    moving = (settled_hz - target_hz > 1e3) || (target_hz - settled_hz > 1e3)
             || (drift_now_hz > 1e3) || (drift_now_hz < -1e3);
  endfunction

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

  // START-UP AND BAND CHANGE
  // The amplitude loop settles again after a start or a band switch, and the frequency falls
  // by the measured drift meanwhile.
  always @(posedge vco_en or band) begin
    advance();
    if (vco_en === 1'b1 && ^band !== 1'bx) begin
      drift_now_hz = drift_hz;
      target_hz = static_hz(band, vctrl);
      settled_hz = target_hz;
    end
    publish();
    generation = generation + 1;
    fork
      refresh(generation);
    join_none
  end

  always @(negedge vco_en) begin
    advance();
    target_hz = 0.0;
    settled_hz = 0.0;
    drift_now_hz = 0.0;
    publish();
    generation = generation + 1;
  end

  always @(vctrl) begin
    advance();
    if (vco_en === 1'b1 && ^band !== 1'bx)
      target_hz = static_hz(band, vctrl);
    publish();
    generation = generation + 1;
    if (moving())
      fork
        refresh(generation);
      join_none
  end
endmodule
