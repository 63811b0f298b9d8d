// PRBS word generator
module prbs_gen
  import kradex_pkg::*;
#(
  parameter int SKIP = 0
) (
  input  logic        clk,
  input  logic        long_poly,
  input  logic        load,
  output logic [15:0] word
);

  localparam logic [14:0] SEED_SHORT = prbs_seed(1'b0, SKIP);
  localparam logic [14:0] SEED_LONG  = prbs_seed(1'b1, SKIP);

  logic [14:0] tail;
  logic [14:0] tail_next;

  assign {tail_next, word} = prbs_word(tail, long_poly);

  // Hold the seed while loading, so the first word after it is the seed's. The tail has no
  // reset, so load must be held while the owner is in reset.
  always_ff @(posedge clk)
    if (load)
      tail <= long_poly ? SEED_LONG : SEED_SHORT;
    else
      tail <= tail_next;

endmodule
