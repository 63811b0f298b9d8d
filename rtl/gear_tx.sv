// Transmit gearbox, 16:8
module gear_tx (
  input  logic         clk_tx,
  input  logic         rst_n,
  input  logic [143:0] core_word,
  input  logic         core_tag,
  output logic [71:0]  tx_word
);

  localparam int LINES = 9;

  logic [143:0] sample;
  logic         sample_tag;
  logic         last_tag;
  logic [71:0]  first_half;
  logic [71:0]  second_half;
  logic [71:0]  held_half;

  always_comb
    for (int line = 0; line < LINES; line++) begin
      first_half[8*line +: 8]  = sample[16*line +: 8];
      second_half[8*line +: 8] = sample[16*line + 8 +: 8];
    end

  // Sample on every edge and start a word when its tag changes. clk_core is clk_tx by two with
  // rising edges aligned, so the tag is stable at the edge between two core edges, and the half
  // sent second is held from the same sample.
  always_ff @(posedge clk_tx or negedge rst_n)
    if (!rst_n) begin
      sample      <= '0;
      sample_tag  <= 1'b0;
      last_tag    <= 1'b0;
      held_half   <= '0;
      tx_word     <= '0;
    end else begin
      sample     <= core_word;
      sample_tag <= core_tag;
      if (sample_tag != last_tag) begin
        last_tag  <= sample_tag;
        tx_word   <= first_half;
        held_half <= second_half;
      end else begin
        tx_word   <= held_half;
      end
    end

endmodule
