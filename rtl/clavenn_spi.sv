// SPI target, mode 0, oversampled on the logic clock.
module clavenn_spi (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        spi_sclk,
  input  logic        spi_csn,
  input  logic        spi_mosi,
  output logic        spi_miso,
  output logic [6:0]  address,
  output logic [6:0]  read_address,
  input  logic [15:0] read_data,
  output logic        write_strobe,
  output logic [15:0] write_data
);

  logic        sclk_sync, csn_sync, mosi_sync, sclk_last, sclk_rise;
  logic [4:0]  bit_count;
  logic [14:0] shift_in;
  logic [15:0] shift_out;
  logic        reading;

  clavenn_sync #(.WIDTH(3), .RESET_VALUE(3'b010)) sync_pins (
    .clock(clock), .reset_n(reset_n),
    .in({spi_sclk, spi_csn, spi_mosi}), .out({sclk_sync, csn_sync, mosi_sync})
  );

  assign sclk_rise    = sclk_sync & ~sclk_last;
  assign read_address = {shift_in[5:0], mosi_sync};

  // FRAME
  // 24 bits MSB first: read flag, 7 address bits, 16 data bits. Writes take effect on the last
  // rise. miso moves on the detected rise rather than on the fall of sclk, because the
  // synchroniser delay is longer than the low phase at sclk = logic clock / 4. It then settles
  // about one logic cycle before the next rise.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      sclk_last    <= 1'b0;
      bit_count    <= 5'd0;
      shift_in     <= 15'd0;
      shift_out    <= 16'd0;
      address      <= 7'd0;
      reading      <= 1'b0;
      spi_miso     <= 1'b0;
      write_strobe <= 1'b0;
      write_data   <= 16'd0;
    end else begin
      sclk_last    <= sclk_sync;
      write_strobe <= 1'b0;
      if (csn_sync) begin
        bit_count <= 5'd0;
        spi_miso  <= 1'b0;
      end else if (sclk_rise) begin
        shift_in  <= {shift_in[13:0], mosi_sync};
        bit_count <= bit_count + 5'd1;
        if (bit_count == 5'd7) begin
          address   <= read_address;
          reading   <= shift_in[6];
          shift_out <= {read_data[14:0], 1'b0};
          spi_miso  <= shift_in[6] & read_data[15];
        end else if (bit_count > 5'd7 && bit_count < 5'd23) begin
          shift_out <= {shift_out[14:0], 1'b0};
          spi_miso  <= reading & shift_out[15];
        end else begin
          spi_miso <= 1'b0;
        end
        if (bit_count == 5'd23 && !reading) begin
          write_strobe <= 1'b1;
          write_data   <= {shift_in[14:0], mosi_sync};
        end
      end
    end
  end

endmodule
