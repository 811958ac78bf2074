// Time-constant trim: successive approximation of rtrim against the rccal timing.
module clavenn_rc_trim #(
  parameter int DISCHARGE_CYCLES = 16
) (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       start,
  input  logic       abort,
  input  logic       rc_trip,
  input  logic [7:0] target,
  output logic       rc_start,
  output logic [4:0] code,
  output logic       busy,
  output logic       done,
  output logic [7:0] count
);

  localparam logic [1:0] IDLE = 2'd0, DISCHARGE = 2'd1, TIMING = 2'd2;

  logic [1:0] phase;
  logic [4:0] trial_bit;
  logic [7:0] timer, elapsed;
  logic       trip_sync;

  clavenn_sync sync_trip (.clock(clock), .reset_n(reset_n), .in(rc_trip), .out(trip_sync));

  assign busy = (phase != IDLE);

  // SEARCH
  // Each code is timed from the rise of rc_start to the synchronised trip, so the count holds
  // the synchroniser's two cycles. A timing that reaches 255 counts as too long. After bit 0 the
  // final code is timed once more and that count is kept.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      phase     <= IDLE;
      trial_bit <= 5'd0;
      timer     <= 8'd0;
      elapsed   <= 8'd0;
      rc_start  <= 1'b0;
      code      <= 5'b10000;
      done      <= 1'b0;
      count     <= 8'd0;
    end else if (abort) begin
      phase    <= IDLE;
      rc_start <= 1'b0;
      done     <= 1'b0;
    end else begin
      case (phase)
        IDLE: if (start) begin
          phase     <= DISCHARGE;
          trial_bit <= 5'b10000;
          code      <= 5'b10000;
          timer     <= 8'(DISCHARGE_CYCLES - 1);
          done      <= 1'b0;
        end
        DISCHARGE: if (timer == 8'd0) begin
          phase    <= TIMING;
          rc_start <= 1'b1;
          elapsed  <= 8'd0;
        end else begin
          timer <= timer - 8'd1;
        end
        default: if (trip_sync || elapsed == 8'd255) begin
          rc_start  <= 1'b0;
          count     <= elapsed;
          trial_bit <= trial_bit >> 1;
          if (trial_bit == 5'd0) begin
            phase <= IDLE;
            done  <= 1'b1;
          end else begin
            phase <= DISCHARGE;
            timer <= 8'(DISCHARGE_CYCLES - 1);
            code  <= ((elapsed > target) ? (code & ~trial_bit) : code) | (trial_bit >> 1);
          end
        end else begin
          elapsed <= elapsed + 8'd1;
        end
      endcase
    end
  end

endmodule
