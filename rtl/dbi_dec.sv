// DBI-AC decoder
module dbi_dec
  import kradex_pkg::*;
(
  input  logic        enable,
  input  logic [71:0] word,
  output logic [63:0] data
);

  localparam int UI = 8;

  logic [UI-1:0] invert;

  assign invert = enable ? word[UI*LANES +: UI] : '0;

  always_comb
    for (int lane = 0; lane < LANES; lane++)
      data[UI*lane +: UI] = word[UI*lane +: UI] ^ invert;

endmodule
