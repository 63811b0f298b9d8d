// PRBS word generator
module prbs_gen
  import kradex_pkg::*;
#(
  parameter int SKIP = 0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        long_poly,
  input  logic        load,
  input  logic        advance,
  output logic [15:0] word
);

  localparam logic [14:0] SEED_SHORT = prbs_seed(1'b0, SKIP);
  localparam logic [14:0] SEED_LONG  = prbs_seed(1'b1, SKIP);

  logic [14:0] tail;
  logic [14:0] tail_next;

  assign {tail_next, word} = prbs_word(tail, long_poly);

  // Hold the seed while loading, so the first word after it is the seed's
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      tail <= SEED_SHORT;
    else if (load)
      tail <= long_poly ? SEED_LONG : SEED_SHORT;
    else if (advance)
      tail <= tail_next;

endmodule
