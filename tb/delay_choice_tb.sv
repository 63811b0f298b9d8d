// Delay run choice testbench
`timescale 1ns/1ps
module delay_choice_tb;
  import kradex_pkg::*;

  logic         clk = 1'b0;
  logic         rst_n = 1'b0;
  logic         cmd_train = 1'b0;
  logic         rx_req;
  rx_kind_t     rx_kind;
  logic [15:0]  rx_words;
  logic         rx_done = 1'b0;
  logic [15:0]  rx_errors = '0;
  logic [31:0]  rx_bits = '0;
  tx_source_t   tx_source;
  logic [6:0]   delay_index;
  logic [5:0]   vref_code;
  logic [15:0]  status;
  logic [6:0]   delay_low;
  logic [6:0]   delay_high;
  logic [5:0]   vref_low;
  logic [5:0]   vref_high;
  logic [15:0]  run_cycles;
  logic [15:0]  last_errors;
  logic [31:0]  last_bits;
  logic [15:0]  track_count;
  logic [127:0] delay_pass;
  logic         seen = 1'b0;

  // Short settling and walking, so that a training takes a few thousand cycles
  train_seq #(.DELAY_SETTLE(2), .VREF_SETTLE(2), .WALK_CYCLES(1), .MARKER_LEAD(2)) sequencer (
    .clk, .rst_n, .cmd_train, .cmd_track(1'b0), .cmd_frame(1'b0), .cmd_check(1'b0), .cmd_clear(1'b0),
    .delay_write(1'b0), .delay_wdata('0), .vref_write(1'b0), .vref_wdata('0), .check_words(16'd64),
    .user_mode(1'b0), .div_hold(1'b0), .track_auto(1'b0), .track_interval('0), .rx_req, .rx_kind, .rx_words,
    .rx_done, .rx_errors, .rx_bits, .rx_frame_ok(1'b1), .tx_source, .delay_index, .vref_code, .status,
    .delay_low, .delay_high, .vref_low, .vref_high, .run_cycles, .last_errors, .last_bits, .track_count);

  always #1 clk = ~clk;

  // Answer each request on the next cycle: a delay code passes by the map, every Vref code passes
  always @(posedge clk) begin
    rx_done <= 1'b0;
    if (rx_req != seen) begin
      seen      <= rx_req;
      rx_done   <= 1'b1;
      rx_errors <= delay_pass[delay_index] ? 16'd0 : 16'd3;
      rx_bits   <= 32'd128 * rx_words;
    end
  end

  string in_path;
  string out_path;
  int    in_file;
  int    out_file;
  int    count;

  initial begin
    if (!$value$plusargs("in=%s", in_path) || !$value$plusargs("out=%s", out_path)) begin
      $display("delay_choice_tb: needs +in= and +out=");
      $fatal(1);
    end
    in_file = $fopen(in_path, "r");
    out_file = $fopen(out_path, "w");
    if (in_file == 0 || out_file == 0) begin
      $display("delay_choice_tb: cannot open %s or %s", in_path, out_path);
      $fatal(1);
    end
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    // Train once for each pass map and write the run and the status
    count = 0;
    while ($fscanf(in_file, "%h", delay_pass) == 1) begin
      @(negedge clk) cmd_train = 1'b1;
      @(negedge clk) cmd_train = 1'b0;
      repeat (2) @(negedge clk);
      while (status[0]) @(negedge clk);
      $fdisplay(out_file, "%0d %0d %04h", delay_low, delay_high, status);
      count++;
    end
    $fclose(in_file);
    $fclose(out_file);
    $display("delay_choice_tb: %0d trainings", count);
    $finish;
  end

endmodule
