// PRBS checker
module prbs_chk
  import kradex_pkg::*;
#(
  parameter int LOCK_WORDS = 64
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         long_poly,
  input  logic [127:0] word,
  input  logic         word_valid,
  input  logic         arm,
  input  logic         start,
  input  logic         lockstep,
  input  logic [15:0]  length,
  output logic         done,
  output logic [15:0]  errors,
  output logic [31:0]  bits
);

  localparam int HALF = LANES / 2;

  // Check half the lanes on each edge. A word holds for two edges, so lanes 0 to 3 are checked
  // while word_valid is set and lanes 4 to 7 on the edge after it. This needs a word on every
  // other edge, which the gearbox gives while its offset holds, that is outside framing.
  logic second;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      second <= 1'b0;
    else
      second <= word_valid;

  // Lockstep reference, started at the first word after the markers
  typedef enum logic [1:0] {L_FREE, L_MARKER, L_DATA, L_LOCKED} lock_state_t;

  lock_state_t lock_state;
  logic        marker_seen;
  logic        first_word;
  logic        first_second;

  always_comb begin
    marker_seen = 1'b1;
    for (int lane = 0; lane < LANES; lane++)
      if (word[16*lane +: 16] != MARKER)
        marker_seen = 1'b0;
  end

  assign first_word = lock_state == L_DATA && word_valid && !marker_seen;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lock_state   <= L_FREE;
      first_second <= 1'b0;
    end else begin
      first_second <= first_word;
      if (start && !lockstep)
        lock_state <= L_FREE;
      else if (arm)
        lock_state <= L_MARKER;
      else if (word_valid)
        case (lock_state)
          L_MARKER: if (marker_seen)  lock_state <= L_DATA;
          L_DATA:   if (!marker_seen) lock_state <= L_LOCKED;
          default:  ;
        endcase
    end

  // Reference tails after the first data word, lane d started 17 d bits into the sequence
  function automatic logic [15*LANES-1:0] first_tails(input logic long);
    for (int lane = 0; lane < LANES; lane++)
      first_tails[15*lane +: 15] = prbs_seed(long, LANE_SKIP * lane + WORD_UI);
  endfunction

  localparam logic [15*LANES-1:0] FIRST_SHORT = first_tails(1'b0);
  localparam logic [15*LANES-1:0] FIRST_LONG  = first_tails(1'b1);

  // Tail of each lane, fifteen bits with the oldest in bit 0. It holds the received bits, and
  // the reference bits from the first word after the markers while locked. The tails have no
  // reset: the first word after reset loads them, and no count can use them before that.
  logic [14:0]  tail [LANES];
  logic [63:0]  self_errors;
  logic [63:0]  lock_errors;
  logic [14:0]  reference_next [HALF];
  logic [14:0]  first_tail [HALF];
  logic         checking;
  logic         upper;

  assign checking = word_valid || second;
  assign upper    = !word_valid;

  // Check each bit against the two earlier bits that predict it. A run of zeros as long as the
  // register is flagged too, because the recurrence passes a lane stuck at zero.
  always_comb
    for (int slot = 0; slot < HALF; slot++) begin
      logic [15:0] data;
      logic [14:0] previous;
      logic [30:0] stream;
      logic [15:0] predicted;
      logic [15:0] zero_run;
      logic [15:0] expected;
      data      = upper ? word[16*(slot + HALF) +: 16] : word[16*slot +: 16];
      previous  = upper ? tail[slot + HALF] : tail[slot];
      stream    = {data, previous};
      predicted = long_poly ? stream[15:0] ^ stream[16:1] : stream[23:8] ^ stream[24:9];
      for (int i = 0; i < 16; i++)
        zero_run[i] = long_poly ? stream[i + 1 +: 15] == '0 : stream[i + 9 +: 7] == '0;
      self_errors[16*slot +: 16] = (data ^ predicted) | zero_run;

      {reference_next[slot], expected} = prbs_word(previous, long_poly);
      lock_errors[16*slot +: 16] = data ^ expected;
      first_tail[slot] = long_poly ? FIRST_LONG[15*(upper ? slot + HALF : slot) +: 15]
                                   : FIRST_SHORT[15*(upper ? slot + HALF : slot) +: 15];
    end

  // Step the tails of the lanes just checked. The reference takes its first tail on the word
  // after the markers, for the upper lanes one edge later, then runs free while locked.
  always_ff @(posedge clk)
    if (checking)
      for (int slot = 0; slot < HALF; slot++) begin
        logic [14:0] next_tail;
        if (upper ? first_second : first_word)
          next_tail = first_tail[slot];
        else if (lock_state == L_LOCKED)
          next_tail = reference_next[slot];
        else
          next_tail = upper ? word[16*(slot + HALF) + 1 +: 15] : word[16*slot + 1 +: 15];
        if (upper)
          tail[slot + HALF] <= next_tail;
        else
          tail[slot] <= next_tail;
      end

  // Count errors of the chosen kind over a window of words, then freeze them
  typedef enum logic [2:0] {W_IDLE, W_SKIP, W_LOCK, W_COUNT, W_DRAIN} window_state_t;

  window_state_t window_state;
  logic          window_lockstep;
  logic [15:0]   words_left;
  logic [15:0]   words_counted;
  logic          window_full;
  logic          unlocked;
  logic          skipped;
  logic [6:0]    lock_wait;
  logic          in_window;
  logic          count_second;
  logic [63:0]   flagged;
  logic [3:0]    byte_counts [HALF * 2];
  logic [4:0]    lane_counts [HALF];
  logic [5:0]    pair_counts [2];
  logic [6:0]    half_count;
  logic [2:0]    drain;
  logic [15:0]   error_sum;
  logic          error_overflow;
  logic [16:0]   error_next;

  assign in_window = window_state == W_COUNT && word_valid && !window_full
                     && (!window_lockstep || lock_state == L_LOCKED);

  // The sum saturates when it is read, through a sticky carry, because a compare behind the
  // adder missed the clk_rx period at the slow corner after routing.
  assign error_next = {1'b0, error_sum} + {10'd0, half_count};

  // Read the counts from the running sum and the word count, which hold from done to the next
  // start
  assign errors = unlocked || error_overflow ? 16'hFFFF : error_sum;
  assign bits   = {9'd0, words_counted, 7'd0};

  // Register the flagged bits of each half word, the count of each byte, and the sums of two
  // bytes, two lanes and four lanes, then accumulate. Bits outside a window are flagged as zero,
  // so the stages need neither a valid bit nor a reset, and they flush in reset. Each sum takes a
  // stage, because the sum of four lanes in one stage missed the clk_rx period at ss after clock
  // tree synthesis.
  always_ff @(posedge clk) begin
    if (in_window || count_second)
      flagged <= window_lockstep ? lock_errors : self_errors;
    else
      flagged <= '0;
    for (int part = 0; part < 2 * HALF; part++)
      byte_counts[part] <= popcount8(flagged[8*part +: 8]);
    for (int slot = 0; slot < HALF; slot++)
      lane_counts[slot] <= {1'b0, byte_counts[2*slot]} + {1'b0, byte_counts[2*slot + 1]};
    for (int pair = 0; pair < 2; pair++)
      pair_counts[pair] <= {1'b0, lane_counts[2*pair]} + {1'b0, lane_counts[2*pair + 1]};
    half_count <= {1'b0, pair_counts[0]} + {1'b0, pair_counts[1]};
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count_second    <= 1'b0;
      window_state    <= W_IDLE;
      window_lockstep <= 1'b0;
      words_left      <= '0;
      words_counted   <= '0;
      window_full     <= 1'b0;
      unlocked        <= 1'b0;
      skipped         <= 1'b0;
      lock_wait       <= '0;
      drain           <= '0;
      error_sum       <= '0;
      error_overflow  <= 1'b0;
      done            <= 1'b0;
    end else begin
      done         <= 1'b0;
      count_second <= in_window;

      error_sum      <= error_next[15:0];
      error_overflow <= error_overflow | error_next[16];

      // A new window replaces one still open
      if (start) begin
        window_lockstep <= lockstep;
        words_left      <= length;
        words_counted   <= '0;
        window_full     <= length == '0;
        unlocked        <= 1'b0;
        skipped         <= 1'b0;
        lock_wait       <= '0;
        error_sum       <= '0;
        error_overflow  <= 1'b0;
        if (lockstep)
          window_state <= W_LOCK;
        else if (lock_state == L_LOCKED)
          window_state <= W_SKIP;
        else
          window_state <= W_COUNT;
      end else case (window_state)
        // A self-synchronised window that drops a lock waits for one whole word, whose bits
        // replace the reference in the tails
        W_SKIP: begin
          if (word_valid)
            skipped <= 1'b1;
          if (second && skipped)
            window_state <= W_COUNT;
        end
        W_LOCK:
          if (lock_state == L_LOCKED)
            window_state <= W_COUNT;
          else if (word_valid) begin
            lock_wait <= lock_wait + 7'd1;
            // Report a window that never locked as all errors and no bits
            if (lock_wait == 7'(LOCK_WORDS - 1)) begin
              unlocked     <= 1'b1;
              done         <= 1'b1;
              window_state <= W_IDLE;
            end
          end
        // The last word's count reaches error_sum on the sixth edge after this one, the edge
        // that raises done. The window ends on its own down count, registered beside it, because
        // a compare against the length missed the clk_core to clk_rx bound at ss after clock tree
        // synthesis.
        W_COUNT:
          if (window_full) begin
            window_state <= W_DRAIN;
            drain        <= 3'd4;
          end else if (in_window) begin
            words_left    <= words_left - 16'd1;
            words_counted <= words_counted + 16'd1;
            window_full   <= words_left == 16'd1;
          end
        W_DRAIN:
          if (drain == 3'd0) begin
            done         <= 1'b1;
            window_state <= W_IDLE;
          end else
            drain <= drain - 3'd1;
        default:
          ;
      endcase
    end

endmodule
