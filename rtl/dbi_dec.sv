// DBI-AC decoder
module dbi_dec
  import kradex_pkg::*;
(
  input  logic         enable,
  input  logic [143:0] word,
  output logic [127:0] data
);

  logic [15:0] invert;

  assign invert = enable ? word[WORD_UI*LANES +: WORD_UI] : '0;

  always_comb
    for (int lane = 0; lane < LANES; lane++)
      data[WORD_UI*lane +: WORD_UI] = word[WORD_UI*lane +: WORD_UI] ^ invert;

endmodule
