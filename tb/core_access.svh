// Core register access for the testbenches

// Write one register on the core clock
task automatic write_register(input logic [4:0] address, input logic [31:0] value);
  @(negedge clk_core);
  reg_write = 1'b1;
  reg_addr  = address;
  reg_wdata = value;
  @(negedge clk_core);
  reg_write = 1'b0;
  reg_addr  = '0;
  reg_wdata = '0;
endtask

// Read one register
task automatic read_register(input logic [4:0] address, output logic [31:0] value);
  @(negedge clk_core);
  reg_addr = address;
  #1;
  value = reg_rdata;
  reg_addr = '0;
endtask

// Wait for the sequencer to go idle
task automatic wait_idle(input int max_cycles, output bit finished);
  repeat (4) @(negedge clk_core);
  finished = 1'b0;
  for (int cycle = 0; cycle < max_cycles; cycle++) begin
    @(negedge clk_core);
    if (!status[0]) begin
      finished = 1'b1;
      break;
    end
  end
endtask
