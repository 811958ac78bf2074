// Pump code from the Kvco count, clamp(round(KCODE / D) - 9, 0, 31).
module clavenn_divide (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        start,
  input  logic [15:0] kcode,
  input  logic [13:0] divisor,
  output logic        done,
  output logic [4:0]  pump_code
);

  logic [16:0] numerator, quotient;
  logic [13:0] remainder;
  logic [14:0] trial;
  logic [4:0]  step;
  logic        running, finish;

  assign trial = {remainder, numerator[16]};

  // RESTORING DIVISION, ONE BIT A CYCLE
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      numerator <= 17'd0;
      quotient  <= 17'd0;
      remainder <= 14'd0;
      step      <= 5'd0;
      running   <= 1'b0;
      finish    <= 1'b0;
      done      <= 1'b0;
      pump_code <= 5'd0;
    end else begin
      done   <= 1'b0;
      finish <= 1'b0;
      if (start) begin
        numerator <= {1'b0, kcode} + {4'd0, divisor[13:1]};
        quotient  <= 17'd0;
        remainder <= 14'd0;
        step      <= 5'd16;
        running   <= 1'b1;
      end else if (running) begin
        numerator <= numerator << 1;
        if (trial >= {1'b0, divisor}) begin
          remainder <= 14'(trial - {1'b0, divisor});
          quotient  <= {quotient[15:0], 1'b1};
        end else begin
          remainder <= trial[13:0];
          quotient  <= {quotient[15:0], 1'b0};
        end
        if (step == 5'd0) begin
          running <= 1'b0;
          finish  <= 1'b1;
        end else begin
          step <= step - 5'd1;
        end
      end else if (finish) begin
        done <= 1'b1;
        if (quotient < 17'd9)       pump_code <= 5'd0;
        else if (quotient > 17'd40) pump_code <= 5'd31;
        else                        pump_code <= 5'(quotient - 17'd9);
      end
    end
  end

endmodule
