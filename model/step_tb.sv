// Real-number analog blocks with fixed controls, answering a reference phase step from a preset.
`timescale 1ps/1fs
module step_tb;
  `include "case_value.svh"

  localparam real START_PS = 1000.0;
  // The oscillator model drifts after its enable with a time constant of tens of ns; the divider's
  // gate opens once that has died away.
  localparam real GATE_PS = 300000.0;
  localparam real PD_LEAD_PS = 1000.0;

  // CONTROLS
  reg  [3:0] band;
  reg  [4:0] icp;
  reg  [4:0] rtrim;
  reg  [1:0] hold;
  reg        cp_en, vco_en, div_en, gate, afe_pd, pwin_clr, byp_sel, byp_clk;

  real vctrl0, lead_ps, fref_hz, ref_delay_ps;
  integer cycles, band_arg, code_arg, rtrim_arg;

  initial begin
    if (!$value$plusargs("band=%d", band_arg) || !$value$plusargs("code=%d", code_arg)
        || !$value$plusargs("rtrim=%d", rtrim_arg) || !$value$plusargs("vctrl0=%f", vctrl0)
        || !$value$plusargs("lead_ps=%f", lead_ps) || !$value$plusargs("cycles=%d", cycles)
        || !$value$plusargs("fref_hz=%f", fref_hz))
      $fatal(1, "give +band, +code, +rtrim, +vctrl0, +lead_ps, +cycles and +fref_hz");
    band = band_arg[3:0];
    icp = code_arg[4:0];
    rtrim = rtrim_arg[4:0];
    hold = 2'd0;
    cp_en = 1'b1;
    vco_en = 1'b0;
    div_en = 1'b1;
    gate = 1'b0;
    afe_pd = 1'b1;
    pwin_clr = 1'b0;
    byp_sel = 1'b0;
    byp_clk = 1'b0;
    ref_delay_ps = case_value("refbuf_delay_ps");
  end

  // REFERENCE BUFFER
  // ref_d follows the reference by the buffer's delay and is held low in power-down.
  reg ref_clk, ref_d;
  initial begin
    ref_clk = 1'b0;
    ref_d = 1'b0;
  end
  always @(ref_clk)
    ref_d <= #(ref_delay_ps) ref_clk & ~afe_pd;

  // ANALOG BLOCKS
  wire       up, dn, pwin, fb_clk;
  wire [3:0] div_state;
  real       current, vctrl, vc1, frequency;
  integer    held_faults, code_faults;

  pfd_model u_pfd (
    .ref_d(ref_d), .fb_clk(fb_clk), .afe_pd(afe_pd), .pwin_clr(pwin_clr),
    .up(up), .dn(dn), .pwin(pwin)
  );

  pump_model u_pump (
    .up(up), .dn(dn), .cp_en(cp_en), .icp(icp), .rtrim(rtrim), .hold(hold), .vctrl(vctrl),
    .current(current), .held_faults(held_faults), .code_faults(code_faults)
  );

  lpf_model u_lpf (.hold(hold), .rtrim(rtrim), .current(current), .vctrl(vctrl), .vc1(vc1));

  vco_model u_vco (.vco_en(vco_en), .band(band), .vctrl(vctrl), .frequency(frequency));

  divider_model u_div (
    .frequency(frequency), .div_en(div_en), .gate(gate), .byp_sel(byp_sel), .byp_clk(byp_clk),
    .fb_clk(fb_clk), .div_state(div_state)
  );

  // EDGES AT THE DETECTOR
  always @(posedge ref_d)
    $display("ref %.6f", $realtime);

  always @(posedge fb_clk)
    if (!afe_pd)
      $display("fb %.6f", $realtime);

  // STEP
  // Two free-running feedback edges give the period, and the first reference edge reaches the
  // detector lead_ps ahead of the next one, with pd released before it as in the transistor run.
  real first_fb, second_fb, fb_period, step_at, ref_period, edge_at;
  integer k;
  initial begin
    #(START_PS);
    vco_en = 1'b1;
    #(GATE_PS - START_PS);
    if (vctrl - vctrl0 > 1e-6 || vctrl0 - vctrl > 1e-6)
      $fatal(1, "vctrl starts at %.6f V, not at the preset %.6f V", vctrl, vctrl0);
    $display("start_vctrl = %.6f", vctrl);
    gate = 1'b1;
    @(posedge fb_clk) first_fb = $realtime;
    @(posedge fb_clk) second_fb = $realtime;
    fb_period = second_fb - first_fb;
    $display("fb_period_ps = %.6f", fb_period);
    step_at = second_fb + fb_period - lead_ps;
    ref_period = 1e12 / fref_hz;
    #(step_at - ref_delay_ps - PD_LEAD_PS - $realtime);
    afe_pd = 1'b0;
    $display("step_lead_ps = %.6f", lead_ps);
    for (k = 0; k <= cycles; k = k + 1) begin
      edge_at = step_at - ref_delay_ps + k * ref_period;
      #(edge_at - $realtime);
      ref_clk = 1'b1;
      #(ref_period / 2.0);
      ref_clk = 1'b0;
    end
    #(step_at + (cycles + 0.5) * ref_period + 1.0 - $realtime);
    if (held_faults != 0 || code_faults != 0)
      $fatal(1, "%0d held and %0d code faults in the pump", held_faults, code_faults);
    $display("step_done");
    $finish;
  end
endmodule
