// Reset test of the byte logic
`timescale 1ps/1ps
module reset_tb;
  import kradex_pkg::*;

  logic         clk_core = 1'b0;
  logic         clk_tx = 1'b0;
  logic         clk_rx = 1'b0;
  logic         rst_core_n = 1'b0;
  logic         reg_write = 1'b0;
  logic [4:0]   reg_addr = '0;
  logic [31:0]  reg_wdata = '0;
  logic [127:0] tx_data = '0;
  logic [71:0]  rx_word = '0;
  logic [31:0]  reg_rdata;
  logic         tx_ready;
  logic [15:0]  status;
  logic [71:0]  tx_word;
  logic [127:0] rx_data;
  logic         rx_valid;
  logic [6:0]   dly_code;
  logic [5:0]   vref_code;
  logic [1:0]   drive_code;
  logic         div_rst_n;

  kradex_ctrl dut (.*);

  // Clocks: core from the transmit clock by two, receive clock at another phase
  always #500 clk_tx = ~clk_tx;
  always @(posedge clk_tx) clk_core <= ~clk_core;
  initial begin
    #137;
    forever #500 clk_rx = ~clk_rx;
  end

  // Loop the transmit words back, changing on the receive clock's fall
  always @(negedge clk_rx) rx_word <= tx_word;

  always @(posedge clk_core) tx_data <= {tx_data[126:0], ~tx_data[127] ^ tx_data[100]};

  // Watch every output bit from the release on
  localparam int OUTPUT_BITS = $bits({reg_rdata, tx_ready, status, tx_word, rx_data, rx_valid, dly_code,
                                      vref_code, drive_code, div_rst_n});

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] ever_unknown = '0;
  logic                   watching = 1'b0;
  longint                 samples = 0;
  int                     unknown;

  assign outputs = {reg_rdata, tx_ready, status, tx_word, rx_data, rx_valid, dly_code, vref_code,
                    drive_code, div_rst_n};

  always #125 if (watching) begin
    samples++;
    if ($isunknown(outputs))
      for (int i = 0; i < OUTPUT_BITS; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
          ever_unknown[i] = 1'b1;
  end

  task automatic write_register(input logic [4:0] address, input logic [31:0] value);
    @(negedge clk_core);
    reg_write = 1'b1;
    reg_addr  = address;
    reg_wdata = value;
    @(negedge clk_core);
    reg_write = 1'b0;
    reg_addr  = '0;
  endtask

  initial begin
    #20000;
    rst_core_n = 1'b1;
    watching = 1'b1;
    $display("reset_tb: reset released at %0t ps", $time);

    // Read every address
    #5000;
    for (int address = 0; address < 32; address++) begin
      @(negedge clk_core);
      reg_addr = 5'(address);
    end

    // Frame, check, hold the divider, walk, then train on the loop
    write_register(ADDR_MODE, 32'h6);
    write_register(ADDR_CMD, 32'h4);
    $display("reset_tb: framing");
    #1000000;
    $display("reset_tb: status %h, checking", status);
    write_register(ADDR_CMD, 32'h8);
    #1000000;
    $display("reset_tb: status %h, divider held", status);
    write_register(ADDR_MODE, 32'hE);
    #100000;
    write_register(ADDR_MODE, 32'h6);
    #100000;
    $display("reset_tb: status %h, walking", status);
    write_register(ADDR_DELAY, 32'd60);
    #500000;
    $display("reset_tb: status %h, training", status);
    write_register(ADDR_CMD, 32'h1);
    #2000000;
    $display("reset_tb: status %h", status);
    watching = 1'b0;

    unknown = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (ever_unknown[i]) begin
        unknown++;
        $display("reset_tb: output bit %0d was unknown", i);
      end
    $display("reset_tb: %0d samples of %0d output bits", samples, OUTPUT_BITS);
    $display("unknown_outputs = %0d", unknown);
    $display("outputs_checked = %0d", OUTPUT_BITS);
    $finish;
  end

endmodule
