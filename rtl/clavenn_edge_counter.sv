// Gray count of fb_clk rising edges in the feedback clock's own domain.
module clavenn_edge_counter (
  input  logic       fb_clk,
  input  logic       rst_n,
  output logic [9:0] gray
);

  logic [9:0] count;
  logic [9:0] count_next;

  assign count_next = count + 10'd1;

  // The chip reset acts here without a synchroniser, because gate is low in reset and the divider
  // is then stopped, so no fb_clk edge comes near its release.
  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= 10'd0;
      gray  <= 10'd0;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end
  end

endmodule
