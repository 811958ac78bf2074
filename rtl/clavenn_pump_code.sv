// Pump code from the tuning curve's slope where the loop will lock.
module clavenn_pump_code (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        start,
  input  logic [15:0] kcode,
  input  logic [13:0] count_low,    // 0.65 V, 256 reference cycles
  input  logic [13:0] count_mid,    // 0.85 V, 128 reference cycles
  input  logic [13:0] count_high,   // 1.05 V, 256 reference cycles
  output logic        done,
  output logic        fail,
  output logic [15:0] slope,        // D_lock in quarter counts
  output logic [4:0]  pump_code
);

  localparam logic [2:0] IDLE = 3'd0, CHECK = 3'd1, MULTIPLY = 3'd2, LOAD = 3'd3, ROOT = 3'd4;
  localparam logic [2:0] RATIO = 3'd5, DIVIDE = 3'd6, FINISH = 3'd7;
  localparam logic signed [16:0] TARGET = 17'sd4096;    // 2048 in a short count, doubled

  logic [2:0] phase;
  logic [3:0] step;

  // CURVE FROM THE THREE COUNTS
  // In 256-cycle units with x = (v - 0.85 V) / 0.2 V the parabola through the counts is
  // M + x D / 2 + x^2 C / 2, with D = H - L and C = H + L - 2 M. Its slope at the level where it
  // reaches the target is sqrt((D/2)^2 + 2 C E) per 0.2 V, E = target - M, so the equivalent
  // 0.4 V count is D_lock = sqrt(D^2 + 8 C E). That is exact for the parabola, so no lock level
  // has to be solved for.
  logic signed [16:0] low, mid, high, lower, upper, error, curve;
  logic [15:0]        gain, error_size, curve_size;
  logic               error_negative, curve_negative, against;
  logic [21:0]        reach, demand;
  logic               shape_fail, reach_fail;

  assign low   = {3'd0, count_low};
  assign mid   = {2'd0, count_mid, 1'b0};
  assign high  = {3'd0, count_high};
  assign lower = mid - low;
  assign upper = high - mid;
  assign error = TARGET - mid;
  assign curve = upper - lower;
  assign gain  = 16'(high - low);

  assign error_negative = error[16];
  assign curve_negative = curve[16];
  assign error_size     = error_negative ? 16'(-error) : 16'(error);
  assign curve_size     = curve_negative ? 16'(-curve) : 16'(curve);
  assign against        = (error_negative != curve_negative) && error != 17'sd0 && curve != 17'sd0;

  // The curve must rise over both halves, which also keeps |C| below D, and a gain of 4096 or
  // more is no oscillator of this design; this bounds every width below.
  assign shape_fail = lower[16] || lower == 17'sd0 || upper[16] || upper == 17'sd0 || gain >= 16'd4096;

  // REACH
  // The offset must lie within what half the 0.40 to 1.30 V window reaches, x = 2.25 from the
  // middle hold. Towards the flattening end that is the parabola's own value there, which the
  // bench curves follow to within a few percent at ss. Towards the steepening end the parabola
  // overshoots the real curve, whose slope stops growing near the window's ends, so the plain
  // 0.65 to 1.05 V slope is kept there. Either way the reach is the smaller of the two:
  // 32 |E| <= 36 D - 81 |C| when C bends away from the target, else 32 |E| <= 36 D.
  assign demand     = {1'b0, error_size, 5'd0};
  assign reach      = {1'b0, gain, 5'd0} + {4'd0, gain, 2'd0}
                    - (against ? {6'd0, curve_size} * 22'd81 : 22'd0);
  assign reach_fail = reach[21] || demand > reach;

  // SEQUENTIAL DATAPATH
  // D^2 and |C| |E| are shift-and-add products over 13 cycles, the root is taken two radicand
  // bits a cycle over 16 cycles, and the quotient needs only 6 bits because the code clamps at
  // 31 + 9 = 40.
  logic [11:0] gain_shift;
  logic [12:0] square_multiplier;
  logic [12:0] error_shift;
  logic [23:0] square;
  logic [25:0] product;
  logic [31:0] radicand;
  logic [17:0] remainder;
  logic [15:0] root;
  logic [16:0] rounded;
  logic [17:0] trial;
  logic [18:0] numerator;
  logic [21:0] divisor_shifted;
  logic [5:0]  quotient;
  logic signed [33:0] sum;

  assign sum   = $signed({10'd0, square}) + (against ? -$signed({5'd0, product, 3'd0})
                                                     :  $signed({5'd0, product, 3'd0}));
  assign trial   = {root, 2'b01};
  assign rounded = (remainder > {2'd0, root}) ? {1'b0, root} + 17'd1 : {1'b0, root};

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      phase             <= IDLE;
      step              <= 4'd0;
      done              <= 1'b0;
      fail              <= 1'b0;
      slope             <= 16'd0;
      pump_code         <= 5'd0;
      gain_shift        <= 12'd0;
      square_multiplier <= 13'd0;
      error_shift       <= 13'd0;
      square            <= 24'd0;
      product           <= 26'd0;
      radicand          <= 32'd0;
      remainder         <= 18'd0;
      root              <= 16'd0;
      numerator         <= 19'd0;
      divisor_shifted   <= 22'd0;
      quotient          <= 6'd0;
    end else begin
      done <= 1'b0;
      case (phase)
        IDLE: if (start) begin
          phase <= CHECK;
          fail  <= 1'b0;
        end

        CHECK: begin
          if (shape_fail || reach_fail) begin
            fail  <= 1'b1;
            phase <= FINISH;
          end else begin
            gain_shift        <= gain[11:0];
            square_multiplier <= {1'b0, gain[11:0]};
            error_shift       <= error_size[12:0];
            square            <= 24'd0;
            product           <= 26'd0;
            step              <= 4'd12;
            phase             <= MULTIPLY;
          end
        end

        // D^2 and |C| |E|, multiplier bits from the most significant
        MULTIPLY: begin
          square  <= (square << 1) + (square_multiplier[12] ? {12'd0, gain_shift} : 24'd0);
          product <= (product << 1) + (error_shift[12] ? {10'd0, curve_size} : 26'd0);
          square_multiplier <= square_multiplier << 1;
          error_shift       <= error_shift << 1;
          if (step == 4'd0) phase <= LOAD;
          else              step  <= step - 4'd1;
        end

        // 16 R, or a failure when the parabola never reaches the target
        LOAD: begin
          radicand  <= {sum[27:0], 4'd0};
          remainder <= 18'd0;
          root      <= 16'd0;
          step      <= 4'd15;
          if (sum[33] || sum == 34'sd0 || sum[33:28] != 6'd0) begin
            fail  <= 1'b1;
            phase <= FINISH;
          end else begin
            phase <= ROOT;
          end
        end

        ROOT: begin
          radicand <= radicand << 2;
          if ({remainder[15:0], radicand[31:30]} >= trial) begin
            remainder <= {remainder[15:0], radicand[31:30]} - trial;
            root      <= {root[14:0], 1'b1};
          end else begin
            remainder <= {remainder[15:0], radicand[31:30]};
            root      <= {root[14:0], 1'b0};
          end
          if (step == 4'd0) phase <= RATIO;
          else              step  <= step - 4'd1;
        end

        // Round the root, then bound the slope to a quarter to four times the 0.65 to 1.05 V one
        RATIO: begin
          slope           <= rounded[15:0];
          numerator       <= {1'b0, kcode, 2'b00} + {3'd0, rounded[16:1]};
          divisor_shifted <= {rounded[15:0], 6'd0};
          quotient        <= 6'd0;
          step            <= 4'd6;
          if (rounded < {5'd0, gain[11:0]} || rounded > {1'b0, gain[11:0], 4'd0}) begin
            fail  <= 1'b1;
            phase <= FINISH;
          end else begin
            phase <= DIVIDE;
          end
        end

        // round(4 KCODE / D_lock4), saturating at 63
        DIVIDE: begin
          if (step == 4'd6) begin
            divisor_shifted <= {1'b0, divisor_shifted[21:1]};
            if ({3'd0, numerator} >= divisor_shifted) begin
              quotient <= 6'd63;
              phase    <= FINISH;
            end
          end else begin
            if ({3'd0, numerator} >= divisor_shifted) begin
              numerator <= 19'({3'd0, numerator} - divisor_shifted);
              quotient  <= {quotient[4:0], 1'b1};
            end else begin
              quotient  <= {quotient[4:0], 1'b0};
            end
            divisor_shifted <= {1'b0, divisor_shifted[21:1]};
          end
          if (step == 4'd0) phase <= FINISH;
          else              step  <= step - 4'd1;
        end

        default: begin
          phase <= IDLE;
          done  <= 1'b1;
          step  <= 4'd0;
          if (!fail) begin
            if (quotient < 6'd9)       pump_code <= 5'd0;
            else if (quotient > 6'd40) pump_code <= 5'd31;
            else                       pump_code <= 5'(quotient - 6'd9);
          end
        end
      endcase
    end
  end

endmodule
