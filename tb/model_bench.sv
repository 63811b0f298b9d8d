// Model bench: training and traffic of the byte logic on the model
`timescale 1ps/1fs
module model_bench;
  import kradex_pkg::*;

  localparam int RESET_CYCLES = 32;
  localparam int TRAIN_WAIT_CYCLES = 25000;
  localparam int CHECK_WORDS = 256;
  localparam int CHECK_WAIT_CYCLES = 4000;

  // Clocks, with the core clock made from the transmit clock
  logic clk_tx = 1'b0;
  logic clk_core = 1'b0;
  logic rst_core_n = 1'b0;

  always #500 clk_tx = ~clk_tx;
  always @(posedge clk_tx) clk_core <= ~clk_core;

  // Logic and model
  logic         reg_write = 1'b0;
  logic [4:0]   reg_addr = '0;
  logic [31:0]  reg_wdata = '0;
  logic [31:0]  reg_rdata;
  logic [127:0] tx_data = '0;
  logic         tx_ready;
  logic [15:0]  status;
  logic [71:0]  tx_word;
  logic         clk_rx;
  logic [71:0]  rx_word;
  logic [127:0] rx_data;
  logic         rx_valid;
  logic [6:0]   dly_code;
  logic [5:0]   vref_code;
  logic [1:0]   drive_code;
  logic         div_rst_n;
  real          skew_ps = 0.0;
  real          swing_scale = 1.0;
  real          shift_mv = 0.0;
  logic [3:0]   start_ui = '0;
  logic [2:0]   dbi_slip_ui = '0;

  kradex_ctrl dut (.*);
  kradex_model model (.*);

  // Register access on the core clock
  `include "core_access.svh"

  // Received raw lanes, one line a UI, while the traffic is recorded
  int rx_file = 0;
  bit recording = 1'b0;
  longint rx_ui = 0;

  always @(posedge clk_rx) if (recording) begin
    for (int ui = 0; ui < 8; ui++) begin
      $fwrite(rx_file, "%0d", rx_ui);
      for (int lane = 0; lane < 9; lane++) $fwrite(rx_file, " %0d", rx_word[8*lane + ui]);
      $fwrite(rx_file, "\n");
      rx_ui++;
    end
  end

  // Training trace, one line a finished check, taken a half cycle ahead of the sequencer's step
  int trace_file = 0;

  always @(negedge clk_core) if (trace_file != 0) begin
    if (dut.sequencer.state.name() == "S_RX" && dut.sequencer.rx_done)
      $fdisplay(trace_file, "%0.3f %s %s %0d %0d %0d %0d %0d", $realtime * 1.0e-3, dut.sequencer.op.name(),
                dut.sequencer.after_rx.name(), dut.sequencer.delay_index, dut.sequencer.vref_code,
                dut.sequencer.rx_errors, dut.sequencer.rx_bits, dut.sequencer.rx_frame_ok);
  end

  // Train from reset, then check on the trained codes while the traffic is recorded
  initial begin
    logic [31:0] value;
    bit finished;
    bit checked;
    string path;
    real started;

    $display("model_bench: reset");
    repeat (RESET_CYCLES) @(negedge clk_core);
    rst_core_n = 1'b1;
    repeat (RESET_CYCLES) @(negedge clk_core);

    // Open the training trace
    if (!$value$plusargs("train_trace=%s", path)) path = "train_trace.txt";
    trace_file = $fopen(path, "w");
    if (trace_file == 0) $fatal(1, "model_bench: cannot open %s", path);
    $fdisplay(trace_file, "# time_ns operation next_state delay_index vref_code errors bits frame_ok");

    $display("model_bench: training");
    write_register(ADDR_CMD, 32'h1);
    started = $realtime;
    wait_idle(TRAIN_WAIT_CYCLES, finished);
    $display("train_model_us = %0.4f", ($realtime - started) * 1.0e-6);
    read_register(ADDR_STATUS, value);
    $display("train_finished = %0d", finished);
    $display("train_status = %0d", value[15:0]);
    read_register(ADDR_TRAIN_CYCLES, value);
    $display("train_cycles = %0d", value[15:0]);
    read_register(ADDR_DELAY, value);
    $display("delay_index = %0d", value[6:0]);
    $display("delay_code = %0d", dly_code);
    read_register(ADDR_VREF, value);
    $display("vref_code = %0d", value[5:0]);
    $display("drive_code = %0d", drive_code);
    read_register(ADDR_DELAY_EDGES, value);
    $display("delay_low = %0d", value[6:0]);
    $display("delay_high = %0d", value[14:8]);
    read_register(ADDR_VREF_EDGES, value);
    $display("vref_low = %0d", value[5:0]);
    $display("vref_high = %0d", value[13:8]);

    // Check with the lane's pattern, recording what is sent and received
    $display("model_bench: checking on the trained codes");
    if (!$value$plusargs("rx_bits=%s", path)) path = "rx_bits.txt";
    rx_file = $fopen(path, "w");
    if (rx_file == 0) $fatal(1, "model_bench: cannot open %s", path);
    $fdisplay(rx_file, "# ui, then lanes 0 to 8");
    write_register(ADDR_CHECK_WORDS, 32'(CHECK_WORDS));
    @(posedge clk_tx);
    model.wave_on = 1'b1;
    recording = 1'b1;
    write_register(ADDR_CMD, 32'h8);
    wait_idle(CHECK_WAIT_CYCLES, checked);
    recording = 1'b0;
    model.stop_wave();
    $fclose(rx_file);
    $fclose(trace_file);
    trace_file = 0;
    $display("check_finished = %0d", checked);
    read_register(ADDR_ERRORS, value);
    $display("check_errors = %0d", value[15:0]);
    read_register(ADDR_CHECK_BITS, value);
    $display("check_bits = %0d", value);
    $display("model_assertions = %0d", model.assertion_failures);
    $display("model_min_overdrive_mv = %0.3f", 1.0e3 * model.min_overdrive_v);
    $display("model_bench: end at %0.3f us", $realtime * 1.0e-6);
    $finish;
  end

endmodule
