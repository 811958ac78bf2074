// I/Q duty and quadrature trim search from the sensor's decisions.
module clavenn_iq_trim #(
  parameter int PAIRS = 4
) (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       start,
  input  logic       abort,
  input  logic       dec_duty,
  input  logic       dec_quad,
  input  logic [7:0] wait_cycles,
  output logic       sense_en,
  output logic       swap,
  output logic       sample,
  output logic [2:0] trimd,
  output logic [2:0] trimq,
  output logic       done
);

  localparam logic [1:0] IDLE = 2'd0, SETTLE = 2'd1, DECIDE = 2'd2;

  logic [1:0] phase;
  logic       quadrature;    // searching trimq after trimd
  logic [2:0] trial_bit;
  logic [7:0] timer;
  logic [2:0] step;          // cycle within one decision
  logic [3:0] decisions, ones;
  logic       decision;

  // DECISION
  // The comparator's inputs are swapped while swap is high, so that decision is read inverted.
  // Summing both halves of each pair cancels the comparator's offset. The decisions come from
  // a comparator clocked by iq_sample and are steady two cycles after its rise, when they are
  // read, so they need no synchroniser.
  assign decision = (quadrature ? dec_quad : dec_duty) ^ swap;

  // SEARCH
  // A decision of 1 (duty above 50 %, quadrature late) clears the trial bit, because a larger
  // trimd gives I a longer high phase and a larger trimq moves Q later against I.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      phase      <= IDLE;
      quadrature <= 1'b0;
      trial_bit  <= 3'd0;
      timer      <= 8'd0;
      step       <= 3'd0;
      decisions  <= 4'd0;
      ones       <= 4'd0;
      sense_en   <= 1'b0;
      swap       <= 1'b0;
      sample     <= 1'b0;
      trimd      <= 3'd4;
      trimq      <= 3'd4;
      done       <= 1'b0;
    end else if (abort) begin
      phase    <= IDLE;
      sense_en <= 1'b0;
      swap     <= 1'b0;
      sample   <= 1'b0;
    end else begin
      sample <= 1'b0;
      case (phase)
        IDLE: if (start) begin
          phase      <= SETTLE;
          quadrature <= 1'b0;
          trial_bit  <= 3'b100;
          trimd      <= 3'b100;
          timer      <= wait_cycles;
          sense_en   <= 1'b1;
          done       <= 1'b0;
        end
        SETTLE: if (timer == 8'd0) begin
          phase     <= DECIDE;
          step      <= 3'd0;
          decisions <= 4'd0;
          ones      <= 4'd0;
        end else begin
          timer <= timer - 8'd1;
        end
        default: begin
          step <= step + 3'd1;
          if (step == 3'd3) sample <= 1'b1;
          if (step == 3'd5) begin
            ones      <= ones + {3'd0, decision};
            decisions <= decisions + 4'd1;
          end
          if (step == 3'd7) begin
            swap <= ~swap;
            if (decisions == 4'(2 * PAIRS)) begin
              trial_bit <= trial_bit >> 1;
              if (!quadrature) begin
                trimd <= ((ones > 4'(PAIRS)) ? (trimd & ~trial_bit) : trimd) | (trial_bit >> 1);
              end else begin
                trimq <= ((ones > 4'(PAIRS)) ? (trimq & ~trial_bit) : trimq) | (trial_bit >> 1);
              end
              phase <= SETTLE;
              timer <= wait_cycles;
              if (trial_bit == 3'b001) begin
                if (!quadrature) begin
                  quadrature <= 1'b1;
                  trial_bit  <= 3'b100;
                  trimq      <= 3'b100;
                end else begin
                  phase    <= IDLE;
                  sense_en <= 1'b0;
                  done     <= 1'b1;
                end
              end
            end
          end
        end
      endcase
    end
  end

endmodule
