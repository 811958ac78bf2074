// Tri-state phase detector with its reset pulse and the held phase-window flag.
`timescale 1ps/1fs
module pfd_model (
  input  wire ref_d,
  input  wire fb_clk,
  input  wire afe_pd,
  input  wire pwin_clr,
  output reg  up,
  output reg  dn,
  output reg  pwin
);
  `include "case_value.svh"

  real reset_ps;
  real window_ps;
  integer up_edge;
  integer dn_edge;
  real up_at_ps;
  real dn_at_ps;
  real lead_max_ps;             // largest edge separation since the testbench last cleared it

  initial begin
    up = 1'b0;
    dn = 1'b0;
    pwin = 1'b0;
    up_edge = 0;
    dn_edge = 0;
    up_at_ps = 0.0;
    dn_at_ps = 0.0;
    lead_max_ps = 0.0;
    reset_ps = case_value("pfd_reset_ps");
    window_ps = case_value("pfd_window_ps");
  end

  // WINDOW
  // An edge whose partner has not arrived within the window sets pwin, which stays high until
  // the logic clears it.
  task automatic watch_up(input integer mine);
    #(window_ps);
    if (mine == up_edge && up && !dn && !pwin_clr && !afe_pd)
      pwin = 1'b1;
  endtask

  task automatic watch_dn(input integer mine);
    #(window_ps);
    if (mine == dn_edge && dn && !up && !pwin_clr && !afe_pd)
      pwin = 1'b1;
  endtask

  always @(posedge ref_d)
    if (!afe_pd && !up) begin
      up = 1'b1;
      up_edge = up_edge + 1;
      up_at_ps = $realtime;
      if (!dn)
        fork
          watch_up(up_edge);
        join_none
    end

  always @(posedge fb_clk)
    if (!afe_pd && !dn) begin
      dn = 1'b1;
      dn_edge = dn_edge + 1;
      dn_at_ps = $realtime;
      if (!up)
        fork
          watch_dn(dn_edge);
        join_none
    end

  // RESET
  always @(posedge up or posedge dn)
    if (up && dn) begin
      if ((up_at_ps > dn_at_ps ? up_at_ps - dn_at_ps : dn_at_ps - up_at_ps) > lead_max_ps)
        lead_max_ps = up_at_ps > dn_at_ps ? up_at_ps - dn_at_ps : dn_at_ps - up_at_ps;
      #(reset_ps);
      up = 1'b0;
      dn = 1'b0;
    end

  always @(posedge afe_pd or posedge pwin_clr)
    pwin = 1'b0;

  always @(posedge afe_pd) begin
    up = 1'b0;
    dn = 1'b0;
  end
endmodule
