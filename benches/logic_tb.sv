// Self-checking testbench of the control logic closed around the real-number model.
`timescale 1ps/1fs
module logic_tb;
  // PINS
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

  localparam real TARGET = 2048.0;
  localparam real AMBIGUITY = 2.0;      // counts within which a comparison may go either way
  localparam real SPI_HALF_PS = 100000.0;

  // Register addresses of the logic's SPI map
  localparam logic [6:0] CONTROL = 7'h00, BAND = 7'h01, ICP = 7'h02, RTRIM = 7'h03;
  localparam logic [6:0] TRIM = 7'h04, WAITS = 7'h05, KCODE = 7'h06, RC_TARGET = 7'h07;
  localparam logic [6:0] IQ_WAIT = 7'h08, STATUS = 7'h10, BAND_OUT = 7'h11, TRIM_OUT = 7'h12;
  localparam logic [6:0] KVCO_D = 7'h13, RC_COUNT = 7'h16, D_LOCK = 7'h17, TABLE = 7'h20;

  `include "case_value.svh"

  integer failures;
  integer checks;
  integer flag_cases;
  integer flagged;
  string  scenario;
  string  suite;

  task automatic check(input bit ok, input string what);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      $display("FAIL [%s] %s (at %0.3f us)", scenario, what, $realtime * 1e-6);
    end
  endtask

  // REFERENCE
  real fref_hz;
  reg  ref_run;

  initial begin
    ref_clk = 1'b0;
    forever begin
      if (ref_run)
        #(0.5e12 / fref_hz) ref_clk = ~ref_clk;
      else
        @(ref_run);
    end
  end

  function automatic real logic_ps();
    logic_ps = 2e12 / fref_hz;
  endfunction

  task automatic wait_us(input real us);
    #(us * 1e6);
  endtask

  // SPI
  // Mode 0, 24-bit frames: read flag, seven address bits, sixteen data bits, MSB first.
  task automatic spi_frame(input bit read, input logic [6:0] address, input logic [15:0] data,
                           output logic [15:0] answer);
    logic [23:0] frame;
    integer i;
    frame = {read, address, data};
    answer = 16'd0;
    spi_csn = 1'b0;
    #(SPI_HALF_PS);
    for (i = 23; i >= 0; i = i - 1) begin
      spi_mosi = frame[i];
      #(SPI_HALF_PS);
      if (i <= 15)
        answer[i] = spi_miso;
      spi_sclk = 1'b1;
      #(SPI_HALF_PS);
      spi_sclk = 1'b0;
    end
    #(SPI_HALF_PS);
    spi_csn = 1'b1;
    spi_mosi = 1'b0;
    #(4 * SPI_HALF_PS);
  endtask

  task automatic spi_write(input logic [6:0] address, input logic [15:0] data);
    logic [15:0] unused;
    spi_frame(1'b0, address, data, unused);
  endtask

  task automatic spi_read(input logic [6:0] address, output logic [15:0] data);
    spi_frame(1'b1, address, 16'd0, data);
  endtask

  // EXPECTED CALIBRATION
  // Counts follow from the case file's tuning curves at the held levels, so the choices of the
  // logic can be checked against the oscillator it drove.
  function automatic real count_at(input integer band_code, input real volts, input real cycles);
    count_at = u_model.u_vco.static_hz(band_code[3:0], volts) / 2.0 * cycles / fref_hz;
  endfunction

  function automatic real distance(input real count);
    distance = (count >= TARGET) ? count - TARGET : TARGET - count;
  endfunction

  // Every branch of the search whose comparison lies within AMBIGUITY may go either way.
  function automatic bit band_acceptable(input integer chosen);
    integer mask, code, trial, step, candidate;
    real count, lower, upper, level;
    bit take;
    level = u_model.u_lpf.level[2];
    band_acceptable = 0;
    for (mask = 0; mask < 32; mask = mask + 1) begin
      code = 0;
      trial = 8;
      step = 0;
      while (trial > 0) begin
        count = count_at(code | trial, level, 128.0);
        if (distance(count) <= AMBIGUITY)
          take = mask[step];
        else
          take = (count >= TARGET);
        if (take)
          code = code | trial;
        trial = trial >> 1;
        step = step + 1;
      end
      if (code == 15)
        candidate = 15;
      else begin
        lower = distance(count_at(code, level, 128.0));
        upper = distance(count_at(code + 1, level, 128.0));
        if (lower - 3.0 * upper <= 4.0 * AMBIGUITY && 3.0 * upper - lower <= 4.0 * AMBIGUITY)
          candidate = mask[4] ? code + 1 : code;
        else
          candidate = (lower <= 3.0 * upper) ? code : code + 1;
      end
      if (candidate == chosen)
        band_acceptable = 1;
    end
  endfunction

  function automatic real kvco_count(input integer band_code);
    kvco_count = count_at(band_code, u_model.u_lpf.level[3], 256.0)
               - count_at(band_code, u_model.u_lpf.level[1], 256.0);
  endfunction

  // Slope count at the lock level from the three counts of a band, in the units of D: the
  // parabola through (-1, low), (0, 2 middle), (1, high) in steps of 0.2 V is followed to where it
  // reaches 2 x 2048 by a few Newton steps, and its slope there is taken over 0.4 V. Returns 0
  // for a curve that does not rise over both halves or never reaches the target.
  function automatic real slope_count(input real low, input real middle, input real high);
    real mid, gain, curve, x, value, slope;
    integer i;
    mid = 2.0 * middle;
    gain = high - low;
    curve = high + low - 2.0 * mid;
    slope_count = 0.0;
    if (mid > low && high > mid) begin
      x = 0.0;
      for (i = 0; i < 40; i = i + 1) begin
        value = mid + x * gain / 2.0 + x * x * curve / 2.0 - 2.0 * TARGET;
        slope = gain / 2.0 + x * curve;
        if (slope > 0.0)
          x = x - value / slope;
      end
      value = mid + x * gain / 2.0 + x * x * curve / 2.0 - 2.0 * TARGET;
      slope = gain / 2.0 + x * curve;
      if (slope > 0.0 && value < 1e-6 && value > -1e-6)
        slope_count = 2.0 * slope;
    end
  endfunction

  function automatic real lock_count(input integer band_code);
    lock_count = slope_count(count_at(band_code, u_model.u_lpf.level[1], 256.0),
                             count_at(band_code, u_model.u_lpf.level[2], 128.0),
                             count_at(band_code, u_model.u_lpf.level[3], 256.0));
  endfunction

  function automatic integer pump_code(input real count, input real kcode);
    integer code;
    code = $rtoi($floor(kcode / count + 0.5)) - 9;
    pump_code = (code < 0) ? 0 : (code > 31) ? 31 : code;
  endfunction

  // Codes from every count within one of the curve's value, since a window starts and ends at
  // any phase of the oscillator.
  function automatic bit icp_acceptable(input integer band_code, input integer code);
    real low, middle, high, count, kcode;
    integer i, j, k, least, most, trial;
    kcode = u_model.u_ctrl.kcode;
    low = count_at(band_code, u_model.u_lpf.level[1], 256.0);
    middle = count_at(band_code, u_model.u_lpf.level[2], 128.0);
    high = count_at(band_code, u_model.u_lpf.level[3], 256.0);
    least = 31;
    most = 0;
    for (i = -1; i <= 1; i = i + 1)
      for (j = -1; j <= 1; j = j + 1)
        for (k = -1; k <= 1; k = k + 1) begin
          count = slope_count(low + i, middle + j, high + k);
          if (count > 0.0) begin
            trial = pump_code(count, kcode);
            least = (trial < least) ? trial : least;
            most = (trial > most) ? trial : most;
          end
        end
    icp_acceptable = code >= least && code <= most;
  endfunction

  // The code from the counts the logic read, with its quarter-count root: exact but for a
  // rounding that lands within a quarter count of a code boundary.
  function automatic bit icp_from_counts(input integer code);
    real count, kcode;
    kcode = u_model.u_ctrl.kcode;
    count = slope_count(u_model.u_ctrl.count_low, u_model.u_ctrl.count_mid, u_model.u_ctrl.count_high);
    icp_from_counts = count > 0.0 && code >= pump_code(count + 0.25, kcode)
                   && code <= pump_code(count - 0.25, kcode);
  endfunction

  // The reach of half the window, x = 2.25 steps of 0.2 V from the middle hold: the parabola's
  // value where the curve flattens towards the target, the straight 0.65 to 1.05 V line where it
  // steepens. direction is +1 for a target above the band's count.
  function automatic real reach_of(input integer band_code, input integer direction);
    real low, mid, high, curve, gain;
    low = count_at(band_code, u_model.u_lpf.level[1], 256.0);
    mid = 2.0 * count_at(band_code, u_model.u_lpf.level[2], 128.0);
    high = count_at(band_code, u_model.u_lpf.level[3], 256.0);
    gain = high - low;
    curve = high + low - 2.0 * mid;
    reach_of = 1.125 * gain;
    if (curve * direction < 0.0)
      reach_of = reach_of - 2.53125 * (curve < 0.0 ? -curve : curve);
  endfunction

  // 0 inside the reach, 1 beyond, 2 too close to say; in 256-cycle counts.
  function automatic integer reach_verdict(input integer band_code);
    real error, reach;
    error = 2.0 * TARGET - 2.0 * count_at(band_code, u_model.u_lpf.level[2], 128.0);
    reach = reach_of(band_code, error >= 0.0 ? 1 : -1);
    error = (error < 0.0) ? -error : error;
    if (error > reach + 8.0 * AMBIGUITY)
      reach_verdict = 1;
    else if (error < reach - 8.0 * AMBIGUITY)
      reach_verdict = 0;
    else
      reach_verdict = 2;
  endfunction

  // Each timing counts the trip in logic cycles plus the trip synchroniser's two.
  function automatic real rc_cycles(input integer code);
    rc_cycles = u_model.u_rccal.trip_ps(code[4:0]) / logic_ps() + 2.0;
  endfunction

  function automatic bit rtrim_acceptable(input integer code);
    real target;
    target = u_model.u_ctrl.rc_target;
    rtrim_acceptable = (code == 0 || rc_cycles(code) <= target + 1.5)
                    && (code == 31 || rc_cycles(code + 1) > target - 1.5);
  endfunction

  // The sensor cannot resolve an error inside its comparator offset, so the search may end on
  // any code whose error lies within the offset of the zero crossing.
  function automatic bit trim_acceptable(input integer code, input real base, input real step,
                                         input real offset);
    real margin;
    margin = (offset < 0.0 ? -offset : offset) + 0.01;
    trim_acceptable = (code == 0 || base + step * code <= margin)
                   && (code == 7 || base + step * (code + 1) >= -margin);
  endfunction

  // MONITORS
  real last_pwin_high_ps;
  real last_setting_ps;
  real gate_rise_ps;
  real vco_on_ps;
  reg  monitors_on;
  integer unknown_seen;
  integer order_faults;
  integer window_faults;

  initial begin
    last_pwin_high_ps = 0.0;
    last_setting_ps = 0.0;
    gate_rise_ps = 0.0;
    vco_on_ps = 0.0;
    monitors_on = 1'b0;
    unknown_seen = 0;
    order_faults = 0;
    window_faults = 0;
  end

  always @(posedge u_model.pwin) last_pwin_high_ps = $realtime;
  always @(negedge u_model.pwin) last_pwin_high_ps = $realtime;

  // Lock only after the clean count, with the loop closed and calibration passed.
  always @(posedge u_model.u_ctrl.sequence_lock)
    if (monitors_on) begin
      check(u_model.hold == 2'd0 && u_model.cp_en === 1'b1, "lock with the loop open");
      check(cal_fail === 1'b0, "lock with cal_fail set");
      check(!u_model.pwin && $realtime - last_pwin_high_ps >= 29.0 * logic_ps(),
            $sformatf("lock %0.1f logic cycles after pwin was last high",
                      ($realtime - last_pwin_high_ps) / logic_ps()));
    end

  // Codes and controls known once the reset has been released.
  always @(posedge u_model.u_ctrl.logic_clock)
    if (monitors_on && rst_n && u_model.u_ctrl.run_reset_n === 1'b1 && unknown_seen == 0)
      if (^{u_model.band, u_model.icp, u_model.hold, u_model.rtrim, u_model.cp_en, u_model.gate,
            u_model.vco_en, u_model.div_en, u_model.afe_pd, u_model.bias_pd, u_model.trimd,
            u_model.trimq, lock, cal_fail, lol} === 1'bx) begin
        unknown_seen = 1;
        check(0, "an output is unknown after reset");
      end

  // Counts are taken with settled settings: no band or hold change in a window, and a wait of
  // 15 logic cycles (200 ns at 150 MHz) after each change.
  // A window that pd, bypass or a reset cuts short ends on the same logic edge as the change,
  // so the check looks a picosecond later.
  always @(u_model.band or u_model.hold) begin
    last_setting_ps = $realtime;
    #1;
    if (monitors_on && u_model.u_ctrl.window_gate === 1'b1 && u_model.vco_en === 1'b1
        && window_faults < 5) begin
      window_faults = window_faults + 1;
      check(0, "band or hold changed inside a count window");
    end
  end

  always @(posedge u_model.u_ctrl.window_gate) begin
    gate_rise_ps = $realtime;
    if (monitors_on) begin
      check($realtime - last_setting_ps >= 15.0 * logic_ps(),
            $sformatf("count began %0.1f logic cycles after a band or hold change",
                      ($realtime - last_setting_ps) / logic_ps()));
      check($realtime - vco_on_ps >= 40.0 * logic_ps(), "count began within 40 logic cycles of vco_en");
      check(u_model.cp_en === 1'b0 && u_model.hold != 2'd0, "count window with the filter not held");
    end
  end

  always @(negedge u_model.u_ctrl.window_gate)
    if (monitors_on) begin : window_length
      real cycles, expected;
      cycles = ($realtime - gate_rise_ps) * fref_hz * 1e-12;
      expected = (u_model.hold == 2'd2) ? 128.0 : 256.0;
      check(u_model.vco_en !== 1'b1 || (cycles > expected - 0.5 && cycles < expected + 0.5),
            $sformatf("count window of %0.2f reference cycles at hold %0d", cycles, u_model.hold));
    end

  // Start-up order: bias first, the oscillator on vref_ok.
  always @(posedge u_model.vco_en) begin
    vco_on_ps = $realtime;
    if (monitors_on) begin
      check(u_model.bias_pd === 1'b0, "vco_en with the bias powered down");
      check(u_model.vref_ok === 1'b1, "vco_en before vref_ok");
    end
  end

  // The pump code changes only with the pump off, and the trim is settled before the loop closes.
  always @(u_model.icp)
    if (monitors_on)
      check(u_model.cp_en !== 1'b1, "pump code changed with the pump enabled");

  always @(u_model.rtrim or u_model.rc_start)
    if (monitors_on)
      check(u_model.cp_en !== 1'b1 || (u_model.rc_start === 1'b0 && !u_model.u_ctrl.rc_busy),
            "time-constant trim active with the loop closed");

  // SEQUENCES
  task automatic start_chip(input real fref);
    monitors_on = 1'b0;
    fref_hz = fref;
    ref_run = 1'b1;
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
    unknown_seen = 0;
    window_faults = 0;
    monitors_on = 1'b1;
    rst_n = 1'b1;
  endtask

  // Waits for lock or cal_fail; returns 1 on lock, 2 on cal_fail, 0 on time-out.
  task automatic wait_outcome(input real timeout_us, output integer outcome);
    real stop;
    stop = $realtime + timeout_us * 1e6;
    outcome = 0;
    while (outcome == 0 && $realtime < stop) begin
      #(10000);
      if (lock === 1'b1)
        outcome = 1;
      else if (cal_fail === 1'b1)
        outcome = 2;
    end
  endtask

  // Waits for the second count window of a band search; time-outs count as failures.
  task automatic wait_for_search();
    integer windows;
    real stop;
    windows = 0;
    stop = $realtime + 20e6;
    fork
      begin
        while (windows < 2) begin
          @(posedge u_model.u_ctrl.window_gate);
          if (u_model.hold == 2'd2)
            windows = windows + 1;
        end
      end
      #(20e6);
    join_any
    disable fork;
    check(windows == 2, "no band search seen");
    #(100000);
  endtask

  task automatic wait_for_detection();
    fork
      wait (u_model.cp_en === 1'b1);
      #(40e6);
    join_any
    disable fork;
    check(u_model.cp_en === 1'b1, "the loop never closed");
    #(150000);
  endtask

  // Mean frequency of fb_clk over 64 periods against the reference.
  task automatic check_frequency();
    real start, error;
    @(posedge u_model.fb_clk);
    start = $realtime;
    repeat (64) @(posedge u_model.fb_clk);
    error = (64.0 / (($realtime - start) * 1e-12) - fref_hz) / fref_hz;
    check(error < 1e-4 && error > -1e-4, $sformatf("locked frequency off by %0.3g", error));
  endtask

  task automatic check_calibration(input bit forced = 1'b0);
    integer band_code;
    band_code = u_model.band;
    if (!forced)
      check(band_acceptable(band_code),
            $sformatf("band %0d chosen; counts %0.1f, %0.1f, %0.1f in bands %0d to %0d", band_code,
                      count_at(band_code > 0 ? band_code - 1 : 0, u_model.u_lpf.level[2], 128.0),
                      count_at(band_code, u_model.u_lpf.level[2], 128.0),
                      count_at(band_code < 15 ? band_code + 1 : 15, u_model.u_lpf.level[2], 128.0),
                      band_code > 0 ? band_code - 1 : 0, band_code < 15 ? band_code + 1 : 15));
    check(icp_acceptable(band_code, u_model.icp),
          $sformatf("pump code %0d for a lock slope count of %0.1f (D %0.1f)", u_model.icp,
                    lock_count(band_code), kvco_count(band_code)));
    check(icp_from_counts(u_model.icp),
          $sformatf("pump code %0d from counts %0d, %0d, %0d (lock slope %0.2f, the logic's %0.2f)",
                    u_model.icp, u_model.u_ctrl.count_low, u_model.u_ctrl.count_mid,
                    u_model.u_ctrl.count_high,
                    slope_count(u_model.u_ctrl.count_low, u_model.u_ctrl.count_mid,
                                u_model.u_ctrl.count_high), u_model.u_ctrl.slope / 4.0));
    check(rtrim_acceptable(u_model.rtrim),
          $sformatf("rtrim %0d times %0.1f logic cycles against %0d", u_model.rtrim,
                    rc_cycles(u_model.rtrim), u_model.u_ctrl.rc_target));
  endtask

  task automatic check_iq_trim();
    fork
      wait (u_model.u_ctrl.iq_done === 1'b1 || lock !== 1'b1);
      #(40e6);
    join_any
    disable fork;
    check(u_model.u_ctrl.iq_done === 1'b1, "I/Q trim did not finish in lock");
    check(trim_acceptable(u_model.trimd, u_model.u_iq.duty_base, u_model.u_iq.duty_step,
                          u_model.u_iq.duty_offset),
          $sformatf("trimd %0d leaves %0.2f %% of duty error", u_model.trimd,
                    u_model.u_iq.duty_error(u_model.trimd)));
    check(trim_acceptable(u_model.trimq, u_model.u_iq.quad_base, u_model.u_iq.quad_step,
                          u_model.u_iq.quad_offset),
          $sformatf("trimq %0d leaves %0.2f degrees of quadrature error", u_model.trimq,
                    u_model.u_iq.quad_error(u_model.trimq)));
    check(u_model.iq_sense_en === 1'b0, "I/Q sensor left on after the trim");
  endtask

  // The lock level is read on C1, because vctrl carries each pump pulse across R.
  task automatic expect_lock(input real timeout_us, input string what, input bit clean = 1'b1,
                             input bit forced = 1'b0);
    integer outcome;
    real begun;
    begun = $realtime;
    wait_outcome(timeout_us, outcome);
    check(outcome == 1, $sformatf("%s: no lock within %0.0f us (cal_fail %b)", what, timeout_us, cal_fail));
    if (outcome == 1) begin
      $display("  [%s] lock after %0.2f us: band %0d icp %0d rtrim %0d C1 at %0.3f V, D %0d, D_lock %0.2f",
               scenario, ($realtime - begun) * 1e-6, u_model.band, u_model.icp, u_model.rtrim,
               u_model.vc1, u_model.u_ctrl.kvco_count, u_model.u_ctrl.slope / 4.0);
      check_calibration(forced);
      check(u_model.vc1 > 0.40 && u_model.vc1 < 1.30,
            $sformatf("locked with C1 at %0.3f V, outside 0.40 to 1.30 V", u_model.vc1));
      if (clean)
        check(lol === 1'b0, "lol set in a clean lock");
    end
  endtask

  task automatic expect_off(input string what);
    check(u_model.afe_pd === 1'b1 && u_model.bias_pd === 1'b1 && u_model.vco_en === 1'b0
          && u_model.div_en === 1'b0 && u_model.cp_en === 1'b0 && u_model.gate === 1'b0
          && lock === 1'b0 && u_model.rc_start === 1'b0 && u_model.iq_sense_en === 1'b0,
          $sformatf("%s: not powered down", what));
  endtask

  task automatic expect_bypass(input string what);
    real rise, fall, next_rise, duty, period;
    check(u_model.byp_sel === 1'b1 && u_model.vco_en === 1'b0 && u_model.cp_en === 1'b0
          && u_model.afe_pd === 1'b1 && u_model.bias_pd === 1'b0 && u_model.div_en === 1'b1
          && lock === 1'b0 && u_model.gate === 1'b0,
          $sformatf("%s: not in bypass", what));
    @(posedge u_model.byp_clk) rise = $realtime;
    @(negedge u_model.byp_clk) fall = $realtime;
    @(posedge u_model.byp_clk) next_rise = $realtime;
    period = next_rise - rise;
    duty = (fall - rise) / period;
    check(period > 1.99e12 / fref_hz && period < 2.01e12 / fref_hz && duty > 0.49 && duty < 0.51,
          $sformatf("%s: bypass clock of %0.1f ps at %0.3f duty", what, period, duty));
  endtask

  // CALIBRATION CASES
  task automatic lock_case(input string name, input real fref);
    scenario = name;
    start_chip(fref);
    expect_lock(40.0, "calibration");
    if (lock === 1'b1) begin
      wait_us(1.0);
      check_frequency();
      check_iq_trim();
      check(lock === 1'b1 && lol === 1'b0, "lock lost during the I/Q trim");
    end
  endtask

  task automatic fail_case(input string name, input real fref);
    integer outcome;
    scenario = name;
    start_chip(fref);
    flag_cases = flag_cases + 1;
    wait_outcome(40.0, outcome);
    check(outcome == 2, $sformatf("no cal_fail (outcome %0d, band %0d)", outcome, u_model.band));
    if (outcome == 2) begin
      check(reach_verdict(u_model.band) != 0,
            $sformatf("cal_fail in band %0d, which reaches the target", u_model.band));
      wait_us(10.0);
      check(lock === 1'b0 && cal_fail === 1'b1 && u_model.cp_en === 1'b0,
            "lock, or the loop closed, after cal_fail");
      if (lock === 1'b0 && cal_fail === 1'b1)
        flagged = flagged + 1;
    end
    $display("  [%s] band %0d cal_fail %b lock %b", scenario, u_model.band, cal_fail, lock);
  endtask

  // Reference at which band_code counts 2048 + offset at the middle hold level.
  function automatic real fref_for(input integer band_code, input real offset);
    real hz;
    hz = u_model.u_vco.static_hz(band_code[3:0], u_model.u_lpf.level[2]);
    fref_for = hz / 2.0 * 128.0 / (TARGET + offset);
  endfunction

  // Reach of half the window in short counts, towards a target above (+1) or below (-1).
  function automatic real reach_at(input integer band_code, input integer direction);
    real saved;
    saved = fref_hz;
    fref_hz = fref_for(band_code, 0.0);
    reach_at = reach_of(band_code, direction) / 2.0;
    fref_hz = saved;
  endfunction

  // A loop that never finds a clean window: the feedback edge moves by 1.15 windows either way on
  // alternate cycles from the start. Calibration passes, the loop closes, and the lock wait ends in
  // cal_fail after its 1023 logic cycles.
  task automatic unsettled_case();
    integer outcome;
    real closed, window;
    scenario = "a loop that never settles";
    start_chip(150e6);
    window = u_model.u_pfd.window_ps;
    fb_skew_ps = 1.15 * window;
    fork
      wait (u_model.cp_en === 1'b1);
      #(40e6);
    join_any
    disable fork;
    closed = $realtime;
    check(u_model.cp_en === 1'b1, "the loop never closed");
    wait_outcome(30.0, outcome);
    check(outcome == 2, $sformatf("lock wait ended with outcome %0d, cal_fail expected", outcome));
    if (outcome == 2)
      check(($realtime - closed) / logic_ps() > 1000.0 && ($realtime - closed) / logic_ps() < 1040.0,
            $sformatf("cal_fail %0.1f logic cycles after the loop closed, 1023 expected",
                      ($realtime - closed) / logic_ps()));
    wait_us(2.0);
    check(lock === 1'b0 && cal_fail === 1'b1 && u_model.cp_en === 1'b0 && u_model.hold == 2'd2,
          "after the lock wait: lock, the loop closed or the filter not held");
    $display("  [%s] cal_fail %b lock %b after %0.2f us of lock wait", scenario, cal_fail, lock,
             ($realtime - closed) * 1e-6 - 2.0);
    fb_skew_ps = 0.0;
  endtask

  task automatic calibration_suite();
    integer middle;
    integer sensor_code;
    real between;
    lock_case("fref 147 MHz", 147e6);
    lock_case("fref 150 MHz", 150e6);
    sensor_code = $rtoi(case_value("rccal_bench_rtrim"));
    $display("  [%s] rtrim %0d in the model, %0d from the rccal bench's search", scenario,
             u_model.rtrim, sensor_code);
    check(u_model.rtrim + 1 >= sensor_code && u_model.rtrim <= sensor_code + 1,
          $sformatf("rtrim %0d, while the sensor's schematic search at 150 MHz gives %0d",
                    u_model.rtrim, sensor_code));
    lock_case("fref 153 MHz", 153e6);

    // Band edges: a target above band 0 and below band 15 that each reaches, and either side
    // of the midpoint between two middle bands.
    lock_case("above band 0 within reach", fref_for(0, -0.6 * reach_at(0, 1)));
    lock_case("below band 15 within reach", fref_for(15, 0.6 * reach_at(15, -1)));
    middle = 7;
    between = (u_model.u_vco.static_hz(middle, u_model.u_lpf.level[2])
             + u_model.u_vco.static_hz(middle + 1, u_model.u_lpf.level[2])) / 2.0;
    lock_case("3 counts off the midpoint of bands 7 and 8, towards 7", between * 64.0 / (TARGET - 3.0));
    lock_case("3 counts off the midpoint of bands 7 and 8, towards 8", between * 64.0 / (TARGET + 3.0));

    // Outside the oscillator: below the lowest band and above the highest.
    fail_case("below band 15 out of reach", fref_for(15, 2.0 * reach_at(15, -1)));
    fail_case("above band 0 out of reach", fref_for(0, -2.0 * reach_at(0, 1)));
    unsettled_case();
  endtask

  // LOCK LEVELS
  // The band nearest the target at 150 MHz is forced and the reference set so that the loop locks
  // at each level, so the pump code is checked wherever the band rule can leave the lock.
  task automatic level_case(input integer band_code, input real volts);
    real fref;
    scenario = $sformatf("band %0d forced, lock at %0.2f V", band_code, volts);
    fref = u_model.u_vco.static_hz(band_code[3:0], volts) / 2.0 * 128.0 / TARGET;
    start_chip(fref);
    pd = 1'b1;
    wait_us(0.5);
    spi_write(BAND, {12'd0, band_code[3:0]});
    spi_write(CONTROL, 16'h0006);
    pd = 1'b0;
    expect_lock(40.0, "forced band", 1'b1, 1'b1);
    if (lock === 1'b1) begin
      wait_us(1.0);
      check(u_model.vc1 > volts - 0.02 && u_model.vc1 < volts + 0.02,
            $sformatf("C1 at %0.3f V for a lock at %0.2f V", u_model.vc1, volts));
    end
  endtask

  task automatic level_suite();
    integer band_code;
    real best, error;
    band_code = 0;
    best = 1e30;
    for (integer b = 0; b < 16; b = b + 1) begin
      error = u_model.u_vco.static_hz(b, u_model.u_lpf.level[2]) - 300e6 * 16.0;
      error = (error < 0.0) ? -error : error;
      if (error < best) begin
        best = error;
        band_code = b;
      end
    end
    level_case(band_code, 0.62);
    level_case(band_code, 0.70);
    level_case(band_code, 0.78);
    level_case(band_code, 0.86);
    level_case(band_code, 0.95);
  endtask

  // MODES
  task automatic mode_suite();
    logic [15:0] value;

    scenario = "reset held with pd high, then released";
    start_chip(150e6);
    pd = 1'b1;
    rst_n = 1'b0;
    #(200000);
    rst_n = 1'b1;
    wait_us(2.0);
    expect_off("pd from reset");
    pd = 1'b0;
    expect_lock(40.0, "pd released");

    scenario = "bypass from reset, then run";
    start_chip(150e6);
    bypass = 1'b1;
    rst_n = 1'b0;
    #(200000);
    rst_n = 1'b1;
    wait_us(3.0);
    expect_bypass("bypass from reset");
    check(lol === 1'b0 && cal_fail === 1'b0, "lol or cal_fail in bypass");
    bypass = 1'b0;
    expect_lock(40.0, "bypass released");

    scenario = "pd during band search; registers kept";
    start_chip(150e6);
    pd = 1'b1;
    wait_us(0.5);
    spi_write(KCODE, 16'd1716);
    pd = 1'b0;
    wait_for_search();
    pd = 1'b1;
    wait_us(1.0);
    expect_off("pd in band search");
    spi_read(KCODE, value);
    check(value == 16'd1716, $sformatf("KCODE read %0d in power-down, 1716 written", value));
    spi_write(KCODE, 16'd1321);
    pd = 1'b0;
    expect_lock(40.0, "pd released after band search");

    scenario = "bypass during band search";
    start_chip(150e6);
    wait_for_search();
    bypass = 1'b1;
    wait_us(1.0);
    expect_bypass("bypass in band search");
    bypass = 1'b0;
    expect_lock(40.0, "bypass released after band search");

    scenario = "pd during lock detection";
    start_chip(150e6);
    wait_for_detection();
    check(lock === 1'b0, "lock already at the start of detection");
    pd = 1'b1;
    wait_us(1.0);
    expect_off("pd in lock detection");
    pd = 1'b0;
    expect_lock(40.0, "pd released after lock detection");

    scenario = "bypass during lock detection";
    start_chip(150e6);
    wait_for_detection();
    bypass = 1'b1;
    wait_us(1.0);
    expect_bypass("bypass in lock detection");
    bypass = 1'b0;
    expect_lock(40.0, "bypass released after lock detection");

    scenario = "pd in lock, then bypass under pd, then run";
    start_chip(150e6);
    expect_lock(40.0, "first lock");
    pd = 1'b1;
    wait_us(0.5);
    expect_off("pd in lock");
    bypass = 1'b1;
    wait_us(0.5);
    expect_off("pd and bypass");
    pd = 1'b0;
    wait_us(1.0);
    expect_bypass("bypass after pd");
    bypass = 1'b0;
    expect_lock(40.0, "bypass released after pd");

    scenario = "bypass in lock, then pd under bypass, then run";
    start_chip(150e6);
    expect_lock(40.0, "first lock");
    bypass = 1'b1;
    wait_us(0.5);
    expect_bypass("bypass in lock");
    pd = 1'b1;
    wait_us(0.5);
    expect_off("bypass and pd");
    pd = 1'b0;
    wait_us(1.0);
    expect_bypass("bypass after pd");
    bypass = 1'b0;
    expect_lock(40.0, "bypass released after pd");

    scenario = "reset in lock";
    rst_n = 1'b0;
    #(200000);
    expect_off("reset in lock");
    rst_n = 1'b1;
    expect_lock(40.0, "reset released in lock");
  endtask

  // LOSS OF LOCK
  // The feedback edge is moved by plus and minus fb_skew_ps on alternate cycles, which the loop
  // cannot take out, so every detector cycle sees that phase error. The pump's alternate pulses
  // ripple vctrl and add to it, so the cases sit 15 % either side of the window. The inside case
  // is also held to 400 ps, because at ss (776 ps window) the modelled loop slips cycles from
  // about 540 ps of alternating error; the detector's largest lead shows it stayed inside.
  task automatic window_suite();
    logic [15:0] value;
    real window;

    window = u_model.u_pfd.window_ps;
    scenario = "phase error just inside the window";
    start_chip(150e6);
    expect_lock(40.0, "first lock");
    fb_skew_ps = (0.85 * window < 400.0) ? 0.85 * window : 400.0;
    wait_us(1.0);
    u_model.u_pfd.lead_max_ps = 0.0;
    wait_us(5.0);
    $display("  [%s] largest lead %0.0f ps at a skew of %0.0f ps", scenario, u_model.u_pfd.lead_max_ps,
             fb_skew_ps);
    check(u_model.u_pfd.lead_max_ps < window,
          $sformatf("lead of %0.0f ps outside the %0.0f ps window", u_model.u_pfd.lead_max_ps, window));
    check(lock === 1'b1 && lol === 1'b0,
          $sformatf("lock dropped at %0.0f ps of a %0.0f ps window", fb_skew_ps, window));

    scenario = "phase error just outside the window, restart off";
    fb_skew_ps = 1.15 * window;
    wait_us(3.0);
    check(lock === 1'b0 && lol === 1'b1,
          $sformatf("lock kept at %0.0f ps of a %0.0f ps window", fb_skew_ps, window));
    fb_skew_ps = 0.0;
    expect_lock(20.0, "relock without restart", 1'b0);
    check(lol === 1'b1, "lol not sticky");
    spi_read(STATUS, value);
    check(value[2] === 1'b1 && value[0] === 1'b1, $sformatf("status %h, lock and lol expected", value));
    spi_write(STATUS, 16'h0004);
    wait_us(0.2);
    check(lol === 1'b0, "lol not cleared over SPI");

    scenario = "loss of lock with restart";
    spi_write(CONTROL, 16'h0003);
    fb_skew_ps = 1.15 * window;
    fork
      wait (lock === 1'b0);
      #(10e6);
    join_any
    disable fork;
    check(lock === 1'b0, "lock kept outside the window");
    fb_skew_ps = 0.0;
    wait_for_search();
    check(lol === 1'b1, "lol not set by the loss");
    expect_lock(40.0, "restart from band search", 1'b0);
    spi_write(STATUS, 16'h0004);
    spi_write(CONTROL, 16'h0002);
    wait_us(0.2);
    check(lol === 1'b0, "lol not cleared over SPI after the restart");

    scenario = "stopped reference";
    wait_us(1.0);
    check(lock === 1'b1, "no lock before the reference stops");
    @(negedge ref_clk);
    ref_run = 1'b0;
    wait_us(1.5);
    check(lock === 1'b0 && lol === 1'b1, "lock kept or lol clear with the reference stopped");
    ref_run = 1'b1;
    wait_us(2.0);
    check(lol === 1'b1, "lol cleared by the reference's return");
    expect_lock(30.0, "relock after the reference returns", 1'b0);
  endtask

  // REGISTERS
  task automatic register_suite();
    logic [6:0]  address[0:8];
    logic [15:0] mask[0:8];
    logic [15:0] pattern, value, saved;
    integer i, b;
    real count;

    scenario = "register access in power-down";
    start_chip(150e6);
    pd = 1'b1;
    wait_us(0.5);
    address[0] = CONTROL;   mask[0] = 16'h003f;
    address[1] = BAND;      mask[1] = 16'h000f;
    address[2] = ICP;       mask[2] = 16'h001f;
    address[3] = RTRIM;     mask[3] = 16'h001f;
    address[4] = TRIM;      mask[4] = 16'h0077;
    address[5] = WAITS;     mask[5] = 16'hffff;
    address[6] = KCODE;     mask[6] = 16'hffff;
    address[7] = RC_TARGET; mask[7] = 16'h00ff;
    address[8] = IQ_WAIT;   mask[8] = 16'h00ff;
    for (i = 0; i < 9; i = i + 1) begin
      spi_read(address[i], saved);
      pattern = 16'ha5c3 & mask[i];
      spi_write(address[i], pattern);
      spi_read(address[i], value);
      check(value == pattern, $sformatf("register %h read %h, %h written", address[i], value, pattern));
      pattern = 16'h5a3c & mask[i];
      spi_write(address[i], pattern);
      spi_read(address[i], value);
      check(value == pattern, $sformatf("register %h read %h, %h written", address[i], value, pattern));
      spi_write(address[i], saved);
    end
    check(u_model.vco_en === 1'b0 && lock === 1'b0, "register writes woke the chip in power-down");

    scenario = "status and calibration table over SPI";
    pd = 1'b0;
    expect_lock(40.0, "lock for the read-back");
    spi_read(STATUS, value);
    check(value[0] === 1'b1 && value[1] === 1'b0 && value[2] === 1'b0,
          $sformatf("status %h in lock", value));
    spi_read(BAND_OUT, value);
    check(value[3:0] == u_model.band && value[12:8] == u_model.icp,
          $sformatf("band and pump code read %h", value));
    spi_read(KVCO_D, value);
    count = kvco_count(u_model.band);
    check(value > count - AMBIGUITY && value < count + AMBIGUITY,
          $sformatf("gain count read %0d, %0.1f expected", value, count));
    spi_read(D_LOCK, value);
    count = slope_count(u_model.u_ctrl.count_low, u_model.u_ctrl.count_mid, u_model.u_ctrl.count_high);
    check(value / 4.0 > count - 0.15 && value / 4.0 < count + 0.15,
          $sformatf("lock slope count read %0.2f, %0.2f expected", value / 4.0, count));
    spi_read(RC_COUNT, value);
    check(value <= u_model.u_ctrl.rc_target + 1, $sformatf("trim count read %0d", value));
    for (b = 0; b < 16; b = b + 1) begin
      spi_read(TABLE + b, value);
      if (value[15]) begin
        count = count_at(b, u_model.u_lpf.level[2], 128.0);
        check(value[13:0] > count - AMBIGUITY && value[13:0] < count + AMBIGUITY,
              $sformatf("table count of band %0d read %0d, %0.1f expected", b, value[13:0], count));
      end
    end
    check(u_model.u_ctrl.visited[u_model.band] === 1'b1, "the chosen band was never counted");
  endtask

  // PUMP CODE ENGINE
  // The engine alone on chosen counts: straight and bent curves both ways, the reach limit from
  // each side, and shapes that must fail rather than write a code.
  reg         engine_clock;
  reg         engine_reset_n;
  reg         engine_start;
  reg  [15:0] engine_kcode;
  reg  [13:0] engine_low, engine_middle, engine_high;
  wire        engine_done, engine_fail;
  wire [15:0] engine_slope;
  wire [4:0]  engine_code;

  clavenn_pump_code u_engine (
    .clock(engine_clock), .reset_n(engine_reset_n), .start(engine_start), .kcode(engine_kcode),
    .count_low(engine_low), .count_mid(engine_middle), .count_high(engine_high),
    .done(engine_done), .fail(engine_fail), .slope(engine_slope), .pump_code(engine_code)
  );

  initial begin
    engine_clock = 1'b0;
    engine_reset_n = 1'b1;
    engine_start = 1'b0;
    engine_kcode = 16'd1319;
    engine_low = 14'd0;
    engine_middle = 14'd0;
    engine_high = 14'd0;
    forever #(6667) engine_clock = ~engine_clock;
  end

  task automatic engine_case(input integer low, input integer middle, input integer high,
                             input integer kcode);
    real mid, gain, curve, error, reach, count;
    bit expect_fail;
    integer cycles;
    mid = 2.0 * middle;
    gain = high - low;
    curve = high + low - 2.0 * mid;
    error = 2.0 * TARGET - mid;
    reach = 1.125 * gain;
    if (curve * error < 0.0)
      reach = reach - 2.53125 * (curve < 0.0 ? -curve : curve);
    count = slope_count(low, middle, high);
    expect_fail = !(mid > low && high > mid) || gain >= 4096.0
               || (error < 0.0 ? -error : error) > reach || count <= 0.0
               || count < gain / 4.0 || count > 4.0 * gain;
    scenario = $sformatf("engine on %0d, %0d, %0d with KCODE %0d", low, middle, high, kcode);
    engine_low = low;
    engine_middle = middle;
    engine_high = high;
    engine_kcode = kcode;
    @(negedge engine_clock) engine_start = 1'b1;
    @(negedge engine_clock) engine_start = 1'b0;
    cycles = 0;
    while (engine_done !== 1'b1 && cycles < 100) begin
      @(posedge engine_clock);
      #1;
      cycles = cycles + 1;
    end
    check(engine_done === 1'b1, "no result within 100 cycles");
    check(engine_fail === expect_fail,
          $sformatf("fail %b, %b expected (lock slope %0.2f, D %0.0f)", engine_fail, expect_fail, count, gain));
    if (!expect_fail && engine_fail === 1'b0) begin
      check(engine_slope / 4.0 > count - 0.13 && engine_slope / 4.0 < count + 0.13,
            $sformatf("lock slope %0.2f, %0.2f expected", engine_slope / 4.0, count));
      check(engine_code >= pump_code(count + 0.13, kcode) && engine_code <= pump_code(count - 0.13, kcode),
            $sformatf("code %0d for a lock slope of %0.2f", engine_code, count));
    end
    $display("  [%s] fail %b, lock slope %0.2f, code %0d after %0d cycles", scenario, engine_fail,
             engine_slope / 4.0, engine_code, cycles);
  endtask

  task automatic engine_suite();
    engine_reset_n = 1'b0;
    #(20000);
    engine_reset_n = 1'b1;
    engine_case(4071, 2048, 4121, 1319);   // straight, on target
    engine_case(4046, 2038, 4096, 1319);   // flattening upwards, lock above the middle
    engine_case(4056, 2038, 4106, 1319);   // steepening upwards
    engine_case(4100, 2060, 4150, 1319);   // flattening downwards, lock below the middle
    engine_case(4015, 2020, 4065, 1319);   // straight, just inside the reach
    engine_case(4011, 2018, 4061, 1319);   // straight, just beyond it
    engine_case(4030, 2030, 4080, 1319);   // bent, beyond the parabola's reach only
    engine_case(4042, 2035, 4088, 1319);   // inside the reach, but the slope there is under D / 4
    engine_case(4100, 2048, 4150, 1319);   // falls over the lower half
    engine_case(4000, 2049, 4098, 1319);   // flat over the upper half
    engine_case(100, 2100, 4300, 1319);    // a gain of 4200
    engine_case(4083, 2054, 4136, 1800);   // another constant
    engine_case(8171, 4096, 8221, 1319);   // twice the counts, far off the target
  endtask

  // Every suite ends within 1 ms of simulated time, so a run that goes on has hung.
  initial begin
    #(2e9);
    $fatal(1, "the testbench ran past 2 ms in [%s]", scenario);
  end

  // RUN
  initial begin
    failures = 0;
    checks = 0;
    flag_cases = 0;
    flagged = 0;
    ref_run = 1'b0;
    fref_hz = 150e6;
    fb_skew_ps = 0.0;
    rst_n = 1'b1;
    pd = 1'b0;
    bypass = 1'b0;
    spi_csn = 1'b1;
    spi_sclk = 1'b0;
    spi_mosi = 1'b0;
    if (!$value$plusargs("suite=%s", suite))
      suite = "all";

    if (suite == "all" || suite == "calibration")
      calibration_suite();
    if (suite == "all" || suite == "levels")
      level_suite();
    if (suite == "all" || suite == "engine")
      engine_suite();
    if (suite == "all" || suite == "modes")
      mode_suite();
    if (suite == "all" || suite == "window")
      window_suite();
    if (suite == "all" || suite == "registers")
      register_suite();

    scenario = "model assertions";
    check(u_model.held_faults == 0, $sformatf("%0d pump enables while held", u_model.held_faults));
    check(u_model.code_faults == 0, $sformatf("%0d unknown pump codes", u_model.code_faults));
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("cal_fail_flagged = %0d", (flag_cases > 0 && flagged == flag_cases) ? 1 : 0);
    $finish;
  end
endmodule
