// Gated divider count of one window, in cycles of the I phase.
module clavenn_count_window (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        start,
  input  logic        long_window,
  input  logic        abort,
  input  logic [9:0]  fb_gray,
  input  logic [3:0]  div_state,
  output logic        gate,
  output logic        done,
  output logic [13:0] count
);

  localparam logic [1:0] IDLE = 2'd0, PREPARE = 2'd1, WINDOW = 2'd2, DRAIN = 2'd3;
  localparam logic [7:0] SHORT_CYCLES = 8'd64, LONG_CYCLES = 8'd128;
  localparam logic [7:0] QUIET_CYCLES = 8'd4;

  logic [1:0] phase;
  logic [7:0] timer;
  logic [9:0] gray_sync, edges_now, edges_before, rises;
  logic [3:0] state_sync;
  logic [14:0] total;

  // SYNCHRONISERS
  // The Gray count changes one bit an edge, so a sample taken while fb_clk runs is still the
  // old or the new count. Both are read only after the divider has stopped.
  clavenn_sync #(.WIDTH(14)) sync_divider (
    .clock(clock), .reset_n(reset_n),
    .in({fb_gray, div_state}), .out({gray_sync, state_sync})
  );

  always_comb begin
    for (int i = 0; i < 10; i++) edges_now[i] = ^(gray_sync >> i);
  end

  // DECODE
  // The divider is reset to state 15 with fb_clk low, the first counted cycle raises fb_clk
  // and reads 0, so n counted cycles give 16 x (fb_clk rises) + state - 15.
  assign rises = edges_now - edges_before;
  assign total = {1'b0, rises, 4'b0000} + {11'd0, state_sync} - 15'd15;

  // WINDOW
  // Gate stays low for QUIET_CYCLES on either side of the window, so the divider has stopped
  // and both synchronisers hold its final state when they are read.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      phase        <= IDLE;
      timer        <= 8'd0;
      gate         <= 1'b0;
      done         <= 1'b0;
      count        <= 14'd0;
      edges_before <= 10'd0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        phase <= IDLE;
        gate  <= 1'b0;
      end else begin
        case (phase)
          IDLE: if (start) begin
            phase <= PREPARE;
            timer <= QUIET_CYCLES - 8'd1;
          end
          PREPARE: if (timer == 8'd0) begin
            edges_before <= edges_now;
            phase        <= WINDOW;
            gate         <= 1'b1;
            timer        <= (long_window ? LONG_CYCLES : SHORT_CYCLES) - 8'd1;
          end else begin
            timer <= timer - 8'd1;
          end
          WINDOW: if (timer == 8'd0) begin
            phase <= DRAIN;
            gate  <= 1'b0;
            timer <= QUIET_CYCLES - 8'd1;
          end else begin
            timer <= timer - 8'd1;
          end
          default: if (timer == 8'd0) begin
            phase <= IDLE;
            done  <= 1'b1;
            count <= total[14] ? 14'd0 : total[13:0];
          end else begin
            timer <= timer - 8'd1;
          end
        endcase
      end
    end
  end

endmodule
