// Start-up sequencer, band search, Kvco count and the modes.
module clavenn_sequencer (
  input  logic              clock,
  input  logic              reset_n,

  // PINS AND SETTINGS
  input  logic              bypass,
  input  logic              vref_ok,
  input  logic              reference_lost,
  input  logic              recalibrate,
  input  logic              restart_enable,
  input  logic              iq_trim_enable,
  input  logic              band_force,
  input  logic [3:0]        band_set,
  input  logic              pump_force,
  input  logic [4:0]        icp_set,
  input  logic              rtrim_force,
  input  logic              iq_force,
  input  logic [7:0]        settle_wait,
  input  logic [7:0]        start_wait,

  // ENGINES
  output logic              count_start,
  output logic              count_long,
  input  logic              count_done,
  input  logic [13:0]       count_value,
  output logic              rc_begin,
  input  logic              rc_busy,
  output logic              divide_start,
  input  logic              divide_done,
  input  logic              divide_fail,
  input  logic [4:0]        pump_code,
  output logic              detect_enable,
  output logic              detect_clear,
  input  logic              locked,
  input  logic              loss,
  output logic              iq_begin,
  output logic              abort,

  // ANALOG CONTROLS
  output logic              bias_pd,
  output logic              afe_pd,
  output logic              vco_en,
  output logic              div_en,
  output logic              buf_en,
  output logic              cp_en,
  output logic              loop_gate,
  output logic [3:0]        band,
  output logic [4:0]        icp,
  output logic [1:0]        hold,
  output logic              byp_sel,

  // STATUS
  output logic              lock,
  output logic              cal_fail,
  output logic              loss_event,
  output logic              watch,
  output logic [3:0]        state,
  output logic [13:0]       count_low,
  output logic [13:0]       count_high,
  output logic [13:0]       kvco_count,
  output logic [13:0]       count_mid,
  output logic [15:0]       visited,
  output logic [15:0][13:0] band_counts
);

  localparam logic [3:0] OFF = 4'd0, BIAS = 4'd1, START = 4'd2, SETTLE = 4'd3, COUNT = 4'd4;
  localparam logic [3:0] CHOOSE = 4'd5, DIVIDE = 4'd6, WRITE = 4'd7, RELEASE = 4'd8;
  localparam logic [3:0] ACQUIRE = 4'd9, LOCKED = 4'd10, FAIL = 4'd11, BYPASS = 4'd12;

  localparam logic [1:0] SEARCH = 2'd0, CANDIDATE = 2'd1, LOW = 2'd2, HIGH = 2'd3;
  localparam logic [1:0] RELEASED = 2'd0, HOLD_LOW = 2'd1, HOLD_MID = 2'd2, HOLD_HIGH = 2'd3;

  localparam logic [13:0] TARGET = 14'd2048;
  localparam logic [9:0]  ACQUIRE_CYCLES = 10'd1023;

  logic [3:0]  next;
  logic [1:0]  purpose, level;
  logic [7:0]  timer;
  logic [9:0]  acquire_timer;
  logic [3:0]  code, trial_bit, upper;
  logic        dividing, iq_started;
  logic [3:0]  chosen;
  logic [13:0] error_lower, error_upper;
  logic [14:0] difference;
  logic [1:0]  hold_want;
  logic        close_want;

  // CHOICE OF BAND
  // code is the highest band still at or above the target (or band 0), so code and code + 1
  // bracket it. code + 1 is taken only when it is under a third of code's distance, because the
  // tuning curve flattens above about 1 V at ss and 125 C, where a band that locks near 1 V
  // settles too slowly. The lock level then stays within about 0.62 to 0.95 V there.
  function automatic logic [13:0] distance(input logic [13:0] value);
    return (value >= TARGET) ? value - TARGET : TARGET - value;
  endfunction

  assign upper       = code + 4'd1;
  assign error_lower = distance(band_counts[code]);
  assign error_upper = distance(band_counts[upper]);
  assign chosen      = (code == 4'd15 || {2'd0, error_lower} <= 16'd3 * {2'd0, error_upper}) ? code : upper;

  // CALIBRATION COUNTS
  // The reach check and the pump code use the three counts of the chosen band (pump code
  // engine); D here is only for the status register.
  assign difference = {1'b0, count_high} - {1'b0, count_low};
  assign kvco_count = difference[14] ? 14'd0 : difference[13:0];
  assign count_mid  = band_counts[band];

  // NEXT STATE
  always_comb begin
    next = state;
    case (state)
      OFF:     next = BIAS;
      BIAS:    if (vref_ok) next = START;
      START:   if (timer == 8'd0) next = COUNT;
      SETTLE:  if (timer == 8'd0) next = COUNT;
      COUNT:   if (count_done) begin
        case (purpose)
          SEARCH:    next = (trial_bit == 4'd1) ? CHOOSE : SETTLE;
          CANDIDATE: next = CHOOSE;
          LOW:       next = SETTLE;
          default:   next = DIVIDE;
        endcase
      end
      CHOOSE:  next = SETTLE;
      DIVIDE:  if (divide_done) next = divide_fail ? FAIL : WRITE;
      WRITE:   if (timer == 8'd0 && (rtrim_force || !rc_busy)) next = RELEASE;
      RELEASE: next = ACQUIRE;
      ACQUIRE: if (locked) next = LOCKED;
               else if (acquire_timer == 10'd0) next = FAIL;
      LOCKED:  if (loss || reference_lost) next = restart_enable ? SETTLE : ACQUIRE;
      FAIL:    next = FAIL;
      default: if (!bypass) next = BIAS;
    endcase
    if (bypass) next = BYPASS;
    else if (recalibrate && state != OFF && state != BYPASS) next = BIAS;
  end

  // SEQUENCE
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      state       <= OFF;
      purpose     <= SEARCH;
      level       <= HOLD_MID;
      timer       <= 8'd0;
      acquire_timer <= ACQUIRE_CYCLES;
      code        <= 4'd0;
      trial_bit   <= 4'd8;
      band        <= 4'd8;
      icp         <= 5'd0;
      dividing    <= 1'b0;
      iq_started  <= 1'b0;
      cal_fail    <= 1'b0;
      count_low   <= 14'd0;
      count_high  <= 14'd0;
      visited     <= 16'd0;
      band_counts <= '0;
      loss_event  <= 1'b0;
    end else begin
      state      <= next;
      loss_event <= 1'b0;
      if (timer != 8'd0) timer <= timer - 8'd1;

      // A loop that finds no clean window ends in FAIL rather than waiting for ever. A restart
      // would repeat the same band and code, leaving lock, lol and cal_fail low; cal_fail tells
      // the system, which can write RECALIBRATE.
      if (next == ACQUIRE && state != ACQUIRE) acquire_timer <= ACQUIRE_CYCLES;
      else if (state == ACQUIRE && acquire_timer != 10'd0) acquire_timer <= acquire_timer - 10'd1;

      case (state)
        BIAS: begin
          band       <= band_force ? band_set : 4'd8;
          code       <= band_force ? band_set : 4'd0;
          trial_bit  <= 4'd8;
          purpose    <= band_force ? CANDIDATE : SEARCH;
          level      <= HOLD_MID;
          icp        <= icp_set;
          cal_fail   <= 1'b0;
          dividing   <= 1'b0;
          iq_started <= 1'b0;
          visited    <= 16'd0;
          timer      <= start_wait;
        end
        COUNT: if (count_done) begin
          timer <= settle_wait;
          if (purpose == SEARCH || purpose == CANDIDATE) begin
            band_counts[band] <= count_value;
            visited[band]     <= 1'b1;
          end
          case (purpose)
            SEARCH: begin
              code      <= (count_value >= TARGET) ? (code | trial_bit) : code;
              trial_bit <= trial_bit >> 1;
              band      <= ((count_value >= TARGET) ? (code | trial_bit) : code) | (trial_bit >> 1);
            end
            LOW: begin
              count_low <= count_value;
              level     <= HOLD_HIGH;
              purpose   <= HIGH;
            end
            HIGH: begin
              count_high <= count_value;
              level      <= HOLD_MID;
            end
            default: ;
          endcase
        end
        CHOOSE: begin
          timer <= settle_wait;
          if (band_force) begin
            level   <= HOLD_LOW;
            purpose <= LOW;
          end else if (!visited[code]) begin
            band    <= code;
            purpose <= CANDIDATE;
          end else if (code != 4'd15 && !visited[upper]) begin
            band    <= upper;
            purpose <= CANDIDATE;
          end else begin
            band    <= chosen;
            level   <= HOLD_LOW;
            purpose <= LOW;
          end
        end
        DIVIDE: begin
          dividing <= 1'b1;
          if (divide_done) begin
            if (!divide_fail) icp <= pump_force ? icp_set : pump_code;
            timer    <= settle_wait;
            dividing <= 1'b0;
          end
        end
        LOCKED: begin
          if (!iq_started && iq_trim_enable && !iq_force) iq_started <= 1'b1;
          if (loss || reference_lost) begin
            loss_event <= 1'b1;
            if (restart_enable) begin
              band      <= band_force ? band_set : 4'd8;
              code      <= band_force ? band_set : 4'd0;
              trial_bit <= 4'd8;
              purpose   <= band_force ? CANDIDATE : SEARCH;
              level     <= HOLD_MID;
              visited   <= 16'd0;
              timer     <= settle_wait;
            end
          end
        end
        FAIL: cal_fail <= 1'b1;
        default: ;
      endcase

      if (next == FAIL) cal_fail <= 1'b1;
    end
  end

  // ENGINE STROBES
  assign count_start   = (next == COUNT) && (state != COUNT);
  assign count_long    = (purpose == LOW) || (purpose == HIGH);
  assign rc_begin      = (state == START) && (next == COUNT) && !rtrim_force;
  assign divide_start  = (state == DIVIDE) && !dividing;
  assign detect_enable = (state == ACQUIRE) || (state == LOCKED);
  assign detect_clear  = (state == LOCKED) && reference_lost;
  assign iq_begin      = (state == LOCKED) && !iq_started && iq_trim_enable && !iq_force;
  assign abort         = (state == OFF) || (state == BIAS) || (state == BYPASS);

  // OUTPUTS
  // Every analog control comes from a flop, decoded from the next state. The pump is enabled
  // one cycle after the hold is released, and the hold is applied one cycle after the pump is
  // off, so cp_en is never high while hold is not zero.
  always_comb begin
    hold_want  = RELEASED;
    close_want = 1'b0;
    case (next)
      START, SETTLE, COUNT, CHOOSE, DIVIDE: hold_want = level;
      WRITE, FAIL:                          hold_want = HOLD_MID;
      RELEASE, ACQUIRE, LOCKED:             close_want = 1'b1;
      default: ;
    endcase
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      bias_pd   <= 1'b1;
      afe_pd    <= 1'b1;
      vco_en    <= 1'b0;
      div_en    <= 1'b0;
      buf_en    <= 1'b0;
      cp_en     <= 1'b0;
      hold      <= RELEASED;
      loop_gate <= 1'b0;
      byp_sel   <= 1'b0;
      lock      <= 1'b0;
      watch     <= 1'b0;
    end else begin
      bias_pd   <= (next == OFF);
      afe_pd    <= (next == OFF) || (next == BIAS) || (next == BYPASS);
      vco_en    <= (next != OFF) && (next != BIAS) && (next != BYPASS);
      div_en    <= (next != OFF) && (next != BIAS);
      buf_en    <= (next != OFF) && (next != BIAS);
      hold      <= cp_en ? RELEASED : hold_want;
      cp_en     <= (hold == RELEASED) && (hold_want == RELEASED) && close_want;
      loop_gate <= (next == WRITE) || close_want;
      byp_sel   <= (next == BYPASS);
      lock      <= (next == LOCKED);
      watch     <= (next == LOCKED);
    end
  end

endmodule
