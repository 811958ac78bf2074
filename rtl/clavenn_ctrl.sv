// Control logic of the Clavenn synthesiser.
module clavenn_ctrl (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       bypass,

  // SPI
  input  logic       spi_sclk,
  input  logic       spi_csn,
  input  logic       spi_mosi,
  output logic       spi_miso,

  // FROM THE ANALOG
  input  logic       vref_ok,
  input  logic       fb_clk,
  input  logic [3:0] div_state,
  input  logic       pwin,
  input  logic       rc_trip,
  input  logic       iq_dec_duty,   // read inverted while iq_swap is high
  input  logic       iq_dec_quad,   // read inverted while iq_swap is high

  // TO THE ANALOG
  output logic       bias_pd,
  output logic       afe_pd,
  output logic       vco_en,
  output logic       div_en,
  output logic       buf_en,
  output logic       cp_en,
  output logic       gate,
  output logic [3:0] band,
  output logic [4:0] icp,
  output logic [1:0] hold,
  output logic [4:0] rtrim,
  output logic       rc_start,
  output logic       byp_sel,
  output logic       byp_clk,
  output logic [2:0] trimd,
  output logic [2:0] trimq,
  output logic       iq_sense_en,
  output logic       iq_swap,
  output logic       iq_sample,
  output logic       pwin_clr,

  // STATUS
  output logic       lock,
  output logic       cal_fail,
  output logic       lol
);

  logic        logic_clock, reset_n, run_reset_n, heartbeat;
  logic        bypass_sync, vref_ok_sync, lost_fb, lost_sync, run_clear_n;

  logic [6:0]  address, read_address;
  logic [15:0] read_data, write_data;
  logic        write_strobe;

  logic        restart_enable, iq_trim_enable, band_force, pump_force, rtrim_force, iq_force;
  logic        recalibrate;
  logic [3:0]  band_set;
  logic [4:0]  icp_set, rtrim_set;
  logic [2:0]  trimd_set, trimq_set;
  logic [7:0]  settle_wait, start_wait, rc_target, iq_wait;
  logic [15:0] kcode;

  logic        count_start, count_long, count_done, window_gate, loop_gate;
  logic [13:0] count_value;
  logic [9:0]  fb_gray;
  logic        rc_begin, rc_busy, rc_done;
  logic [4:0]  rc_code;
  logic [7:0]  rc_count;
  logic        divide_start, divide_done, divide_fail;
  logic [4:0]  pump_code;
  logic [15:0] slope;
  logic        detect_enable, detect_clear, locked, loss;
  logic        iq_begin, iq_done, abort;
  logic [2:0]  iq_trimd, iq_trimq;
  logic        sequence_lock, loss_event, lol_flag, watch;
  logic [3:0]  state;
  logic [13:0] count_low, count_high, count_mid, kvco_count;
  logic [15:0] visited;
  logic [15:0][13:0] band_counts;

  // CLOCKS AND RESETS
  clavenn_clock clocks (
    .ref_clk(ref_clk), .rst_n(rst_n), .pd(pd), .byp_sel(byp_sel),
    .logic_clock(logic_clock), .byp_clk(byp_clk), .reset_n(reset_n),
    .run_reset_n(run_reset_n), .heartbeat(heartbeat)
  );

  clavenn_sync #(.WIDTH(3)) sync_pins (
    .clock(logic_clock), .reset_n(run_reset_n),
    .in({bypass, vref_ok, lost_fb}), .out({bypass_sync, vref_ok_sync, lost_sync})
  );

  // REGISTERS
  clavenn_spi spi (
    .clock(logic_clock), .reset_n(reset_n),
    .spi_sclk(spi_sclk), .spi_csn(spi_csn), .spi_mosi(spi_mosi), .spi_miso(spi_miso),
    .address(address), .read_address(read_address), .read_data(read_data),
    .write_strobe(write_strobe), .write_data(write_data)
  );

  clavenn_registers registers (
    .clock(logic_clock), .reset_n(reset_n),
    .write_strobe(write_strobe), .address(address), .write_data(write_data),
    .read_address(read_address), .read_data(read_data),
    .restart_enable(restart_enable), .iq_trim_enable(iq_trim_enable),
    .band_force(band_force), .pump_force(pump_force), .rtrim_force(rtrim_force),
    .iq_force(iq_force), .recalibrate(recalibrate),
    .band_set(band_set), .icp_set(icp_set), .rtrim_set(rtrim_set),
    .trimd_set(trimd_set), .trimq_set(trimq_set),
    .settle_wait(settle_wait), .start_wait(start_wait), .kcode(kcode),
    .rc_target(rc_target), .iq_wait(iq_wait),
    .lock(lock), .cal_fail(cal_fail), .lol_set(loss_event), .lol(lol_flag),
    .rc_done(rc_done), .iq_done(iq_done), .state(state),
    .band(band), .icp(icp), .rtrim(rtrim), .trimd(trimd), .trimq(trimq),
    .kvco_count(kvco_count), .slope(slope), .count_low(count_low), .count_high(count_high),
    .rc_count(rc_count), .visited(visited), .band_counts(band_counts)
  );

  // SEQUENCER
  clavenn_sequencer sequencer (
    .clock(logic_clock), .reset_n(run_reset_n),
    .bypass(bypass_sync), .vref_ok(vref_ok_sync), .reference_lost(lost_sync),
    .recalibrate(recalibrate), .restart_enable(restart_enable),
    .iq_trim_enable(iq_trim_enable), .band_force(band_force), .band_set(band_set),
    .pump_force(pump_force), .icp_set(icp_set), .rtrim_force(rtrim_force),
    .iq_force(iq_force), .settle_wait(settle_wait), .start_wait(start_wait),
    .count_start(count_start), .count_long(count_long), .count_done(count_done),
    .count_value(count_value), .rc_begin(rc_begin), .rc_busy(rc_busy),
    .divide_start(divide_start), .divide_done(divide_done), .divide_fail(divide_fail),
    .pump_code(pump_code),
    .detect_enable(detect_enable), .detect_clear(detect_clear), .locked(locked),
    .loss(loss), .iq_begin(iq_begin), .abort(abort),
    .bias_pd(bias_pd), .afe_pd(afe_pd), .vco_en(vco_en), .div_en(div_en),
    .buf_en(buf_en), .cp_en(cp_en), .loop_gate(loop_gate), .band(band), .icp(icp),
    .hold(hold), .byp_sel(byp_sel),
    .lock(sequence_lock), .cal_fail(cal_fail), .loss_event(loss_event), .watch(watch),
    .state(state), .count_low(count_low), .count_high(count_high),
    .kvco_count(kvco_count), .count_mid(count_mid), .visited(visited), .band_counts(band_counts)
  );

  // DIVIDER COUNT
  clavenn_edge_counter edges (.fb_clk(fb_clk), .rst_n(rst_n), .gray(fb_gray));

  clavenn_count_window window (
    .clock(logic_clock), .reset_n(run_reset_n),
    .start(count_start), .long_window(count_long), .abort(abort),
    .fb_gray(fb_gray), .div_state(div_state),
    .gate(window_gate), .done(count_done), .count(count_value)
  );

  assign gate = window_gate | loop_gate;

  // PUMP CODE
  clavenn_pump_code pump_code_engine (
    .clock(logic_clock), .reset_n(run_reset_n),
    .start(divide_start), .kcode(kcode),
    .count_low(count_low), .count_mid(count_mid), .count_high(count_high),
    .done(divide_done), .fail(divide_fail), .slope(slope), .pump_code(pump_code)
  );

  // TIME-CONSTANT TRIM
  clavenn_rc_trim rc_trim (
    .clock(logic_clock), .reset_n(run_reset_n),
    .start(rc_begin), .abort(abort), .rc_trip(rc_trip), .target(rc_target),
    .rc_start(rc_start), .code(rc_code), .busy(rc_busy), .done(rc_done), .count(rc_count)
  );

  assign rtrim = rtrim_force ? rtrim_set : rc_code;

  // LOCK
  clavenn_lock_detect lock_detect (
    .clock(logic_clock), .reset_n(run_reset_n),
    .enable(detect_enable), .clear(detect_clear), .pwin(pwin),
    .pwin_clr(pwin_clr), .locked(locked), .loss(loss)
  );

  // The watchdog's flag acts on lock and lol directly, because with the reference stopped the
  // logic clock is stopped too.
  clavenn_watchdog watchdog (
    .fb_clk(fb_clk), .reset_n(run_clear_n), .heartbeat(heartbeat), .arm(watch),
    .reference_lost(lost_fb)
  );

  assign run_clear_n = rst_n & ~pd;
  assign lock        = sequence_lock & ~lost_fb;
  assign lol         = lol_flag | lost_fb;

  // I/Q TRIM
  clavenn_iq_trim iq_trim (
    .clock(logic_clock), .reset_n(run_reset_n),
    .start(iq_begin), .abort(abort), .dec_duty(iq_dec_duty), .dec_quad(iq_dec_quad),
    .wait_cycles(iq_wait),
    .sense_en(iq_sense_en), .swap(iq_swap), .sample(iq_sample),
    .trimd(iq_trimd), .trimq(iq_trimq), .done(iq_done)
  );

  assign trimd = iq_force ? trimd_set : iq_trimd;
  assign trimq = iq_force ? trimq_set : iq_trimq;

endmodule
