// DBI-AC encoder
module dbi_enc
  import kradex_pkg::*;
(
  input  logic         clk,
  input  logic         rst_n,
  input  logic         enable,
  input  logic [127:0] data,
  output logic [127:0] dq_word,
  output logic [15:0]  dbi_word
);

  localparam int MAX_TOGGLES = 4;

  logic [7:0]  last_byte;
  logic        last_invert;
  logic [7:0]  bytes [WORD_UI];
  logic [3:0]  toggles [WORD_UI];
  logic [15:0] invert_if_sent;
  logic [15:0] invert_if_inverted;
  logic [15:0] invert;
  logic [127:0] dq_next;

  // Regroup the lanes into bytes, one a UI
  always_comb
    for (int ui = 0; ui < WORD_UI; ui++)
      for (int lane = 0; lane < LANES; lane++)
        bytes[ui][lane] = data[WORD_UI*lane + ui];

  // Count toggles against the raw previous byte, all UI at once
  always_comb begin
    toggles[0] = popcount8(bytes[0] ^ last_byte);
    for (int ui = 1; ui < WORD_UI; ui++)
      toggles[ui] = popcount8(bytes[ui] ^ bytes[ui-1]);
  end

  // Decide both ways: previous byte sent as is, or sent inverted
  always_comb
    for (int ui = 0; ui < WORD_UI; ui++) begin
      invert_if_sent[ui]     = {28'd0, toggles[ui]} > MAX_TOGGLES;
      invert_if_inverted[ui] = 8 - {28'd0, toggles[ui]} > MAX_TOGGLES;
    end

  // Resolve the recurrence with a chain of muxes
  always_comb begin
    logic previous;
    previous = last_invert;
    for (int ui = 0; ui < WORD_UI; ui++) begin
      previous   = enable & (previous ? invert_if_inverted[ui] : invert_if_sent[ui]);
      invert[ui] = previous;
    end
  end

  always_comb
    for (int lane = 0; lane < LANES; lane++)
      dq_next[WORD_UI*lane +: WORD_UI] = data[WORD_UI*lane +: WORD_UI] ^ invert;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      last_byte   <= '0;
      last_invert <= 1'b0;
    end else begin
      last_byte   <= bytes[WORD_UI-1];
      last_invert <= invert[WORD_UI-1];
    end

  // The words have no reset. They load on every edge, so they flush while data is held in reset.
  always_ff @(posedge clk) begin
    dq_word  <= dq_next;
    dbi_word <= invert;
  end

endmodule
