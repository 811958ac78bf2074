// Stopped-reference watchdog clocked by fb_clk.
module clavenn_watchdog #(
  parameter int TIMEOUT = 64,
  parameter int RECOVER = 4
) (
  input  logic fb_clk,
  input  logic reset_n,
  input  logic heartbeat,
  input  logic arm,
  output logic reference_lost
);

  logic       heartbeat_sync, heartbeat_last, arm_sync;
  logic [6:0] idle;
  logic [2:0] beats;
  logic       beat;

  clavenn_sync #(.WIDTH(2)) sync_inputs (
    .clock(fb_clk), .reset_n(reset_n),
    .in({heartbeat, arm}), .out({heartbeat_sync, arm_sync})
  );

  assign beat = heartbeat_sync ^ heartbeat_last;

  // The flag stays set for RECOVER heartbeats after the reference returns, long enough for the
  // logic clock's own synchroniser to see it and record the loss.
  always_ff @(posedge fb_clk or negedge reset_n) begin
    if (!reset_n) begin
      heartbeat_last <= 1'b0;
      idle           <= 7'd0;
      beats          <= 3'd0;
      reference_lost <= 1'b0;
    end else begin
      heartbeat_last <= heartbeat_sync;
      if (!arm_sync) begin
        idle           <= 7'd0;
        beats          <= 3'd0;
        reference_lost <= 1'b0;
      end else if (beat) begin
        idle <= 7'd0;
        if (reference_lost) begin
          beats <= beats + 3'd1;
          if (beats == 3'(RECOVER - 1)) reference_lost <= 1'b0;
        end
      end else if (idle == 7'(TIMEOUT - 1)) begin
        reference_lost <= 1'b1;
        beats          <= 3'd0;
      end else begin
        idle <= idle + 7'd1;
      end
    end
  end

endmodule
