// Lock and loss-of-lock detection from the held phase-window flag.
module clavenn_lock_detect #(
  parameter int CLEAN_SAMPLES = 32,
  parameter int DIRTY_LIMIT = 4
) (
  input  logic clock,
  input  logic reset_n,
  input  logic enable,
  input  logic clear,
  input  logic pwin,
  output logic pwin_clr,
  output logic locked,
  output logic loss
);

  logic        pwin_sync, dirty;
  logic [1:0]  blank;
  logic [5:0]  clean;
  logic [14:0] history;
  logic [15:0] history_next;
  logic [4:0]  dirty_count;

  clavenn_sync sync_pwin (.clock(clock), .reset_n(reset_n), .in(pwin), .out(pwin_sync));

  // SAMPLE
  // After a clear the synchroniser still shows the old flag for two samples, so those are
  // skipped rather than counted as dirty.
  assign dirty        = pwin_sync && (blank == 2'd0);
  assign history_next = {history, dirty};

  always_comb begin
    dirty_count = 5'd0;
    for (int i = 0; i < 16; i++) dirty_count = dirty_count + {4'd0, history_next[i]};
  end

  // LOCK AND LOSS
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      pwin_clr <= 1'b1;
      blank    <= 2'd2;
      clean    <= 6'd0;
      history  <= 15'd0;
      locked   <= 1'b0;
      loss     <= 1'b0;
    end else if (!enable || clear) begin
      pwin_clr <= 1'b1;
      blank    <= 2'd2;
      clean    <= 6'd0;
      history  <= 15'd0;
      locked   <= 1'b0;
      loss     <= 1'b0;
    end else begin
      pwin_clr <= dirty;
      loss     <= 1'b0;
      history  <= history_next[14:0];
      if (dirty)                blank <= 2'd2;
      else if (blank != 2'd0)   blank <= blank - 2'd1;

      if (dirty) clean <= 6'd0;
      else if (blank == 2'd0 && !locked) begin
        if (clean == 6'(CLEAN_SAMPLES - 1)) begin
          locked <= 1'b1;
          clean  <= 6'd0;
        end else begin
          clean <= clean + 6'd1;
        end
      end

      if (locked && dirty_count >= 5'(DIRTY_LIMIT)) begin
        locked  <= 1'b0;
        loss    <= 1'b1;
        clean   <= 6'd0;
        history <= 15'd0;
      end
    end
  end

endmodule
