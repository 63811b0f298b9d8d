// Receive gearbox, 8:16, with DBI decode and word framing
module gear_rx
  import kradex_pkg::*;
#(
  parameter int SETTLE_WORDS = 3,
  parameter int MARKER_WORDS = 4,
  parameter int MAX_SLIPS = 32
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [71:0]  rx_word,
  input  logic         dbi_enable,
  output logic [127:0] word,
  output logic         word_valid,
  // framing on the decoded words
  input  logic         frame_start,
  input  logic         slip_allowed,
  input  logic [127:0] decoded,
  input  logic         decoded_valid,
  output logic         frame_done,
  output logic         frame_ok,
  output logic [3:0]   offset
);

  logic [63:0] arrived;
  logic [63:0] newest;
  logic [63:0] middle;
  logic [63:0] oldest;
  logic        phase;
  logic        slip;

  // Undo the DBI inversion at the port, where every line of a word carries the same UI
  dbi_dec decoder (
    .enable (dbi_enable),
    .word   (rx_word),
    .data   (arrived)
  );

  // Keep the last three words. The port word is registered first, because it arrives half a
  // cycle late, and through the window it missed setup at ss in a timing estimate of the
  // synthesised netlist. The history has no reset: it loads on every edge, so it flushes in reset.
  always_ff @(posedge clk) begin
    newest <= arrived;
    middle <= newest;
    oldest <= middle;
  end

  // Pick 16 UI starting offset[2:0] into the last three words, oldest bit first. The word is
  // valid on every other edge, the one that offset[3] picks.
  always_comb
    for (int lane = 0; lane < LANES; lane++)
      word[16*lane +: 16] = 16'({newest[8*lane +: 8], middle[8*lane +: 8], oldest[8*lane +: 8]} >> offset[2:0]);

  assign word_valid = phase == offset[3];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase  <= 1'b0;
      offset <= '0;
    end else begin
      phase <= ~phase;
      if (slip)
        offset <= offset + 4'd1;
    end

  // Hunt for repeated markers, slipping one UI at a time
  typedef enum logic [1:0] {F_IDLE, F_SETTLE, F_HUNT} frame_state_t;

  frame_state_t state;
  logic [1:0]   settle_count;
  logic [2:0]   marker_count;
  logic [5:0]   slips;
  logic         slipping;
  logic         marker_hit;

  always_comb begin
    marker_hit = 1'b1;
    for (int lane = 0; lane < LANES; lane++)
      if (decoded[16*lane +: 16] != MARKER)
        marker_hit = 1'b0;
  end

  assign slip = state == F_HUNT && decoded_valid && !marker_hit && slipping
                && slips != 6'(MAX_SLIPS - 1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= F_IDLE;
      settle_count <= '0;
      marker_count <= '0;
      slips        <= '0;
      slipping     <= 1'b0;
      frame_done   <= 1'b0;
      frame_ok     <= 1'b0;
    end else begin
      frame_done <= 1'b0;
      if (frame_start) begin
        state        <= F_SETTLE;
        settle_count <= 2'(SETTLE_WORDS);
        slips        <= '0;
        slipping     <= slip_allowed;
        frame_ok     <= 1'b0;
      end else case (state)
        F_SETTLE:
          if (decoded_valid) begin
            if (settle_count == 2'd1) begin
              state        <= F_HUNT;
              marker_count <= '0;
            end
            settle_count <= settle_count - 2'd1;
          end
        F_HUNT:
          if (decoded_valid) begin
            if (marker_hit) begin
              marker_count <= marker_count + 3'd1;
              if (marker_count == 3'(MARKER_WORDS - 1)) begin
                state      <= F_IDLE;
                frame_done <= 1'b1;
                frame_ok   <= 1'b1;
              end
            end else if (slip) begin
              state        <= F_SETTLE;
              settle_count <= 2'(SETTLE_WORDS);
              slips        <= slips + 6'd1;
            end else begin
              state      <= F_IDLE;
              frame_done <= 1'b1;
            end
          end
        default:
          ;
      endcase
    end

endmodule
