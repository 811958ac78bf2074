// Register block behind the SPI port.
module clavenn_registers (
  input  logic              clock,
  input  logic              reset_n,
  input  logic              write_strobe,
  input  logic [6:0]        address,
  input  logic [15:0]       write_data,
  input  logic [6:0]        read_address,
  output logic [15:0]       read_data,

  // CONTROL
  output logic              restart_enable,
  output logic              iq_trim_enable,
  output logic              band_force,
  output logic              pump_force,
  output logic              rtrim_force,
  output logic              iq_force,
  output logic              recalibrate,
  output logic [3:0]        band_set,
  output logic [4:0]        icp_set,
  output logic [4:0]        rtrim_set,
  output logic [2:0]        trimd_set,
  output logic [2:0]        trimq_set,
  output logic [7:0]        settle_wait,
  output logic [7:0]        start_wait,
  output logic [15:0]       kcode,
  output logic [7:0]        rc_target,
  output logic [7:0]        iq_wait,

  // STATUS
  input  logic              lock,
  input  logic              cal_fail,
  input  logic              lol_set,
  output logic              lol,
  input  logic              rc_done,
  input  logic              iq_done,
  input  logic [3:0]        state,
  input  logic [3:0]        band,
  input  logic [4:0]        icp,
  input  logic [4:0]        rtrim,
  input  logic [2:0]        trimd,
  input  logic [2:0]        trimq,
  input  logic [13:0]       kvco_count,
  input  logic [15:0]       slope,
  input  logic [13:0]       count_low,
  input  logic [13:0]       count_high,
  input  logic [7:0]        rc_count,
  input  logic [15:0]       visited,
  input  logic [15:0][13:0] band_counts
);

  localparam logic [6:0] CONTROL = 7'h00, BAND = 7'h01, ICP = 7'h02, RTRIM = 7'h03;
  localparam logic [6:0] TRIM = 7'h04, WAITS = 7'h05, KCODE = 7'h06, RC_TARGET = 7'h07;
  localparam logic [6:0] IQ_WAIT = 7'h08, STATUS = 7'h10, BAND_OUT = 7'h11, TRIM_OUT = 7'h12;
  localparam logic [6:0] KVCO_D = 7'h13, COUNT_LOW = 7'h14, COUNT_HIGH = 7'h15;
  localparam logic [6:0] RC_COUNT = 7'h16, D_LOCK = 7'h17;

  // WRITES
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      restart_enable <= 1'b0;
      iq_trim_enable <= 1'b1;
      band_force     <= 1'b0;
      pump_force     <= 1'b0;
      rtrim_force    <= 1'b0;
      iq_force       <= 1'b0;
      recalibrate    <= 1'b0;
      band_set       <= 4'd8;
      icp_set        <= 5'd16;
      rtrim_set      <= 5'd16;
      trimd_set      <= 3'd4;
      trimq_set      <= 3'd4;
      settle_wait    <= 8'd12;
      start_wait     <= 8'd40;
      kcode          <= 16'd1321;
      rc_target      <= 8'd85;
      iq_wait        <= 8'd48;
      lol            <= 1'b0;
    end else begin
      recalibrate <= 1'b0;
      if (write_strobe) begin
        case (address)
          CONTROL: begin
            {iq_force, rtrim_force, pump_force, band_force, iq_trim_enable, restart_enable}
              <= write_data[5:0];
            recalibrate <= write_data[15];
          end
          BAND:      band_set    <= write_data[3:0];
          ICP:       icp_set     <= write_data[4:0];
          RTRIM:     rtrim_set   <= write_data[4:0];
          TRIM:      {trimq_set, trimd_set} <= {write_data[6:4], write_data[2:0]};
          WAITS:     {start_wait, settle_wait} <= write_data;
          KCODE:     kcode       <= write_data;
          RC_TARGET: rc_target   <= write_data[7:0];
          IQ_WAIT:   iq_wait     <= write_data[7:0];
          default: ;
        endcase
      end

      // A new loss wins over a clear written in the same cycle.
      if (lol_set)                                                     lol <= 1'b1;
      else if (write_strobe && address == STATUS && write_data[2])     lol <= 1'b0;
    end
  end

  // READS
  logic       count_page;
  logic [3:0] count_index;

  assign count_page  = (read_address[6:4] == 3'b010);
  assign count_index = read_address[3:0];

  always_comb begin
    read_data = 16'd0;
    if (count_page) begin
      read_data = {visited[count_index], 1'b0, band_counts[count_index]};
    end else begin
      case (read_address)
        CONTROL:    read_data = {10'd0, iq_force, rtrim_force, pump_force, band_force,
                                 iq_trim_enable, restart_enable};
        BAND:       read_data = {12'd0, band_set};
        ICP:        read_data = {11'd0, icp_set};
        RTRIM:      read_data = {11'd0, rtrim_set};
        TRIM:       read_data = {9'd0, trimq_set, 1'b0, trimd_set};
        WAITS:      read_data = {start_wait, settle_wait};
        KCODE:      read_data = kcode;
        RC_TARGET:  read_data = {8'd0, rc_target};
        IQ_WAIT:    read_data = {8'd0, iq_wait};
        STATUS:     read_data = {4'd0, state, 3'd0, iq_done, rc_done, lol, cal_fail, lock};
        BAND_OUT:   read_data = {3'd0, icp, 4'd0, band};
        TRIM_OUT:   read_data = {1'b0, trimq, 1'b0, trimd, 3'd0, rtrim};
        KVCO_D:     read_data = {2'd0, kvco_count};
        COUNT_LOW:  read_data = {2'd0, count_low};
        COUNT_HIGH: read_data = {2'd0, count_high};
        RC_COUNT:   read_data = {8'd0, rc_count};
        D_LOCK:     read_data = slope;
        default:    read_data = 16'd0;
      endcase
    end
  end

endmodule
