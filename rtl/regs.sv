// Register block
module regs
  import kradex_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        reg_write,
  input  logic [4:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  output logic [31:0] reg_rdata,
  // control fields
  output logic        long_poly,
  output logic        dbi_enable,
  output logic        user_mode,
  output logic        div_hold,
  output logic        track_auto,
  output logic [1:0]  drive_code,
  output logic [15:0] check_words,
  output logic [15:0] track_interval,
  // command pulses
  output logic        cmd_train,
  output logic        cmd_track,
  output logic        cmd_frame,
  output logic        cmd_check,
  output logic        cmd_clear,
  output logic        delay_write,
  output logic        vref_write,
  output logic [6:0]  delay_wdata,
  output logic [5:0]  vref_wdata,
  // read-only state
  input  logic [6:0]  delay_index,
  input  logic [5:0]  vref_code,
  input  logic [15:0] status,
  input  logic [15:0] last_errors,
  input  logic [31:0] last_bits,
  input  logic [15:0] run_cycles,
  input  logic [6:0]  delay_low,
  input  logic [6:0]  delay_high,
  input  logic [5:0]  vref_low,
  input  logic [5:0]  vref_high,
  input  logic [3:0]  frame_offset,
  input  logic [15:0] track_count
);

  logic write_mode;
  logic write_cmd;
  logic unused_wdata;

  assign unused_wdata = ^reg_wdata[31:16];

  assign write_mode = reg_write && reg_addr == ADDR_MODE;
  assign write_cmd  = reg_write && reg_addr == ADDR_CMD;

  assign delay_write = reg_write && reg_addr == ADDR_DELAY;
  assign vref_write  = reg_write && reg_addr == ADDR_VREF;
  assign delay_wdata = reg_wdata[6:0];
  assign vref_wdata  = reg_wdata[5:0];

  // Write the fields and the command pulses
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      long_poly      <= 1'b0;
      dbi_enable     <= 1'b1;
      user_mode      <= 1'b0;
      div_hold       <= 1'b0;
      track_auto     <= 1'b0;
      drive_code     <= DRIVE_RESET;
      check_words    <= 16'd64;
      track_interval <= 16'd256;
      cmd_train      <= 1'b0;
      cmd_track      <= 1'b0;
      cmd_frame      <= 1'b0;
      cmd_check      <= 1'b0;
      cmd_clear      <= 1'b0;
    end else begin
      if (write_mode) begin
        long_poly  <= reg_wdata[0];
        dbi_enable <= reg_wdata[1];
        user_mode  <= reg_wdata[2];
        div_hold   <= reg_wdata[3];
        track_auto <= reg_wdata[4];
      end
      if (reg_write && reg_addr == ADDR_DRIVE)
        drive_code <= reg_wdata[1:0];
      if (reg_write && reg_addr == ADDR_CHECK_WORDS)
        check_words <= reg_wdata[15:0];
      if (reg_write && reg_addr == ADDR_TRACK_INTERVAL)
        track_interval <= reg_wdata[15:0];
      cmd_train <= write_cmd && reg_wdata[0];
      cmd_track <= write_cmd && reg_wdata[1];
      cmd_frame <= write_cmd && reg_wdata[2];
      cmd_check <= write_cmd && reg_wdata[3];
      cmd_clear <= write_cmd && reg_wdata[4];
    end

  // Read
  always_comb
    case (reg_addr)
      ADDR_MODE:           reg_rdata = {27'd0, track_auto, div_hold, user_mode, dbi_enable, long_poly};
      ADDR_DRIVE:          reg_rdata = {30'd0, drive_code};
      ADDR_DELAY:          reg_rdata = {25'd0, delay_index};
      ADDR_VREF:           reg_rdata = {26'd0, vref_code};
      ADDR_STATUS:         reg_rdata = {16'd0, status};
      ADDR_ERRORS:         reg_rdata = {16'd0, last_errors};
      ADDR_TRAIN_CYCLES:   reg_rdata = {16'd0, run_cycles};
      ADDR_DELAY_EDGES:    reg_rdata = {17'd0, delay_high, 1'b0, delay_low};
      ADDR_VREF_EDGES:     reg_rdata = {18'd0, vref_high, 2'd0, vref_low};
      ADDR_CHECK_WORDS:    reg_rdata = {16'd0, check_words};
      ADDR_CHECK_BITS:     reg_rdata = last_bits;
      ADDR_TRACK_INTERVAL: reg_rdata = {16'd0, track_interval};
      ADDR_FRAME:          reg_rdata = {23'd0, status[7], 4'd0, frame_offset};
      ADDR_TRACK_COUNT:    reg_rdata = {16'd0, track_count};
      default:             reg_rdata = '0;
    endcase

endmodule
