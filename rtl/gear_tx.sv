// Transmit gearbox, 16:8
module gear_tx (
  input  logic         clk_tx,
  input  logic [143:0] core_word,
  input  logic         core_tag,
  output logic [71:0]  tx_word
);

  localparam int LINES = 9;

  logic        last_tag;
  logic [71:0] first_half;
  logic [71:0] second_half;

  always_comb
    for (int line = 0; line < LINES; line++) begin
      first_half[8*line +: 8]  = core_word[16*line +: 8];
      second_half[8*line +: 8] = core_word[16*line + 8 +: 8];
    end

  // Send each half straight from the core word. clk_core is clk_tx by two with rising edges
  // aligned, so the word and its tag hold for two clk_tx edges. A tag that differs from the one
  // taken at the last edge marks the edge in the middle of the core cycle, which sends the first
  // half. The next edge, shared with the core, sends the second half before the word changes.
  // Neither register has a reset: both load on every edge, so they flush while the core is in
  // reset and core_tag is held.
  always_ff @(posedge clk_tx) begin
    last_tag <= core_tag;
    tx_word  <= core_tag != last_tag ? first_half : second_half;
  end

endmodule
