// Cold start of the model from reset at one reference frequency, with lock and settling times.
`timescale 1ps/1fs
module cold_start_tb;
  localparam real    START_LIMIT_US = 100.0;   // reset to lock or cal_fail
  localparam integer AFTER_CYCLES = 1024;      // reference cycles run past lock
  localparam real    SETTLE_PS = 30.0;
  localparam logic [3:0] BIAS = 4'd1;

  reg  ref_clk;
  reg  rst_n;
  reg  pd;
  reg  bypass;
  reg  spi_sclk;
  reg  spi_csn;
  reg  spi_mosi;
  wire spi_miso;
  wire lock;
  wire cal_fail;
  wire lol;
  real fb_skew_ps;

  clavenn_model u_model (
    .ref_clk(ref_clk), .rst_n(rst_n), .pd(pd), .bypass(bypass),
    .spi_sclk(spi_sclk), .spi_csn(spi_csn), .spi_mosi(spi_mosi), .spi_miso(spi_miso),
    .lock(lock), .cal_fail(cal_fail), .lol(lol), .fb_skew_ps(fb_skew_ps)
  );

  // REFERENCE
  real fref_hz;

  initial begin
    if (!$value$plusargs("fref_hz=%f", fref_hz))
      $fatal(1, "no reference frequency: give +fref_hz=HZ");
    if (fref_hz < 1e6 || fref_hz > 1e9)
      $fatal(1, "reference frequency %g Hz is out of range", fref_hz);
    ref_clk = 1'b0;
    forever #(0.5e12 / fref_hz) ref_clk = ~ref_clk;
  end

  // CALIBRATION START AND LOCK
  real    calibration_ps, lock_ps, lock_level_v;
  reg     [3:0] last_state;

  initial begin
    calibration_ps = -1.0;
    lock_ps = -1.0;
    lock_level_v = 0.0;
    last_state = 4'd0;
  end

  always @(u_model.u_ctrl.state) begin
    if (last_state == BIAS && u_model.u_ctrl.state != BIAS && calibration_ps < 0.0)
      calibration_ps = $realtime;
    last_state = u_model.u_ctrl.state;
  end

  // The lock level is C1's voltage, because vctrl carries each pump pulse across R.
  always @(posedge lock)
    if (lock_ps < 0.0) begin
      lock_ps = $realtime;
      lock_level_v = u_model.vc1;
    end

  // EDGE ERROR AT THE DETECTOR
  // Each detector cycle with the loop closed gives feedback minus reference at the PFD's inputs.
  // The loop is settled from the first cycle after which every cycle to the end of the run lies
  // within SETTLE_PS.
  real    error_ps, settle_from_ps, worst_after_ps;
  integer detector_cycles;

  initial begin
    settle_from_ps = -1.0;
    worst_after_ps = 0.0;
    detector_cycles = 0;
  end

  always @(posedge u_model.u_pfd.up or posedge u_model.u_pfd.dn) begin
    #1;
    if (u_model.u_pfd.up && u_model.u_pfd.dn && u_model.cp_en === 1'b1) begin
      error_ps = u_model.u_pfd.dn_at_ps - u_model.u_pfd.up_at_ps;
      detector_cycles = detector_cycles + 1;
      if (error_ps > SETTLE_PS || error_ps < -SETTLE_PS)
        settle_from_ps = -1.0;
      else if (settle_from_ps < 0.0)
        settle_from_ps = u_model.u_pfd.up_at_ps < u_model.u_pfd.dn_at_ps ? u_model.u_pfd.up_at_ps
                                                                          : u_model.u_pfd.dn_at_ps;
      if (lock_ps >= 0.0 && (error_ps > worst_after_ps || -error_ps > worst_after_ps))
        worst_after_ps = error_ps < 0.0 ? -error_ps : error_ps;
    end
  end

  // The loop opens in FAIL, so the settling of a failed run means nothing.
  always @(negedge u_model.cp_en) settle_from_ps = -1.0;

  // RUN
  function automatic real since_calibration_us(input real at_ps);
    since_calibration_us = (at_ps < 0.0 || calibration_ps < 0.0) ? -1.0 : (at_ps - calibration_ps) * 1e-6;
  endfunction

  real stop_ps;

  initial begin
    fb_skew_ps = 0.0;
    pd = 1'b0;
    bypass = 1'b0;
    spi_csn = 1'b1;
    spi_sclk = 1'b0;
    spi_mosi = 1'b0;
    rst_n = 1'b1;
    #1000;
    rst_n = 1'b0;
    #200000;
    rst_n = 1'b1;

    stop_ps = $realtime + START_LIMIT_US * 1e6;
    while (lock !== 1'b1 && cal_fail !== 1'b1 && $realtime < stop_ps)
      #(10000);
    if (lock === 1'b1)
      repeat (AFTER_CYCLES) @(posedge ref_clk);
    else
      #(1e6);

    $display("fref_mhz = %0.4f", fref_hz * 1e-6);
    $display("lock_seen = %0d", lock_ps >= 0.0 ? 1 : 0);
    $display("cal_fail = %0d", cal_fail === 1'b1 ? 1 : 0);
    $display("lock_time_us = %0.4f", since_calibration_us(lock_ps));
    $display("settled = %0d", settle_from_ps >= 0.0 && lock_ps >= 0.0 ? 1 : 0);
    $display("settle_time_us = %0.4f", lock_ps >= 0.0 ? since_calibration_us(settle_from_ps) : -1.0);
    $display("error_after_lock_ps = %0.2f", worst_after_ps);
    $display("band = %0d", u_model.band);
    $display("icp = %0d", u_model.icp);
    $display("rtrim = %0d", u_model.rtrim);
    $display("kvco_d = %0d", u_model.u_ctrl.kvco_count);
    $display("d_lock = %0.2f", u_model.u_ctrl.slope / 4.0);
    $display("vctrl_lock_v = %0.4f", lock_ps >= 0.0 ? lock_level_v : -1.0);
    $display("vctrl_end_v = %0.4f", u_model.vc1);
    $finish;
  end
endmodule
