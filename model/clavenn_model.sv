// Clavenn with the real control logic closed around real-number analog blocks.
`timescale 1ps/1fs
module clavenn_model (
  input  wire ref_clk,
  input  wire rst_n,
  input  wire pd,
  input  wire bypass,
  input  wire spi_sclk,
  input  wire spi_csn,
  input  wire spi_mosi,
  output wire spi_miso,
  output wire lock,
  output wire cal_fail,
  output wire lol,
  input  real fb_skew_ps   // alternating extra delay of the feedback edge at the detector
);
  `include "case_value.svh"

  // LOGIC
  wire       vref_ok, fb_clk, pwin, rc_trip, iq_dec_duty, iq_dec_quad;
  wire [3:0] div_state;
  wire       bias_pd, afe_pd, vco_en, div_en, buf_en, cp_en, gate;
  wire [3:0] band;
  wire [4:0] icp;
  wire [1:0] hold;
  wire [4:0] rtrim;
  wire       rc_start, byp_sel, byp_clk, iq_sense_en, iq_swap, iq_sample, pwin_clr;
  wire [2:0] trimd, trimq;

  clavenn_ctrl u_ctrl (
    .ref_clk(ref_clk), .rst_n(rst_n), .pd(pd), .bypass(bypass),
    .spi_sclk(spi_sclk), .spi_csn(spi_csn), .spi_mosi(spi_mosi), .spi_miso(spi_miso),
    .vref_ok(vref_ok), .fb_clk(fb_clk), .div_state(div_state), .pwin(pwin), .rc_trip(rc_trip),
    .iq_dec_duty(iq_dec_duty), .iq_dec_quad(iq_dec_quad),
    .bias_pd(bias_pd), .afe_pd(afe_pd), .vco_en(vco_en), .div_en(div_en), .buf_en(buf_en),
    .cp_en(cp_en), .gate(gate), .band(band), .icp(icp), .hold(hold), .rtrim(rtrim),
    .rc_start(rc_start), .byp_sel(byp_sel), .byp_clk(byp_clk), .trimd(trimd), .trimq(trimq),
    .iq_sense_en(iq_sense_en), .iq_swap(iq_swap), .iq_sample(iq_sample), .pwin_clr(pwin_clr),
    .lock(lock), .cal_fail(cal_fail), .lol(lol)
  );

  // REFERENCE BUFFER
  // ref_d follows the reference by the buffer's delay and is held low in power-down.
  real ref_delay_ps;
  reg  ref_d;
  initial begin
    ref_delay_ps = case_value("refbuf_delay_ps");
    ref_d = 1'b0;
  end
  always @(ref_clk)
    ref_d <= #(ref_delay_ps) ref_clk & ~afe_pd;

  // FEEDBACK AT THE DETECTOR
  // A fixed delay plus or minus fb_skew_ps on alternate edges, so the loop cannot cancel it. The
  // base must exceed every skew in use, because a negative delay would drop the edge.
  localparam real FB_BASE_PS = 1500.0;
  reg fb_d;
  reg skew_sign;
  initial begin
    fb_d = 1'b0;
    skew_sign = 1'b0;
  end
  task automatic fb_edge(input reg level, input real delay);
    #(delay);
    fb_d = level;
  endtask
  always @(fb_clk) begin
    if (fb_clk)
      skew_sign = ~skew_sign;
    fork
      fb_edge(fb_clk, FB_BASE_PS + (skew_sign ? fb_skew_ps : -fb_skew_ps));
    join_none
  end

  // ANALOG BLOCKS
  wire up, dn;
  real current, vctrl, vc1, frequency;
  integer held_faults, code_faults;

  bias_model u_bias (.bias_pd(bias_pd), .vref_ok(vref_ok));

  pfd_model u_pfd (
    .ref_d(ref_d), .fb_clk(fb_d), .afe_pd(afe_pd), .pwin_clr(pwin_clr),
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

  rccal_model u_rccal (.rc_start(rc_start), .rtrim(rtrim), .afe_pd(afe_pd), .rc_trip(rc_trip));

  iqsense_model u_iq (
    .iq_sense_en(iq_sense_en), .iq_swap(iq_swap), .iq_sample(iq_sample), .trimd(trimd),
    .trimq(trimq), .iq_dec_duty(iq_dec_duty), .iq_dec_quad(iq_dec_quad)
  );
endmodule
