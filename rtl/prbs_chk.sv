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

  // Check each bit against the two earlier bits that predict it. A run of zeros as long as
  // the register is flagged too, because the recurrence passes a lane stuck at zero.
  logic [14:0]  tail [LANES];
  logic [127:0] self_errors;

  always_comb
    for (int lane = 0; lane < LANES; lane++) begin
      logic [30:0] stream;
      logic [15:0] predicted;
      logic [15:0] zero_run;
      stream    = {word[16*lane +: 16], tail[lane]};
      predicted = long_poly ? stream[15:0] ^ stream[16:1] : stream[23:8] ^ stream[24:9];
      for (int i = 0; i < 16; i++)
        zero_run[i] = long_poly ? stream[i + 1 +: 15] == '0 : stream[i + 9 +: 7] == '0;
      self_errors[16*lane +: 16] = (word[16*lane +: 16] ^ predicted) | zero_run;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int lane = 0; lane < LANES; lane++)
        tail[lane] <= '0;
    end else if (word_valid) begin
      for (int lane = 0; lane < LANES; lane++)
        tail[lane] <= word[16*lane + 1 +: 15];
    end

  // Lockstep check against reference generators started at the first word after the markers
  typedef enum logic [1:0] {L_FREE, L_MARKER, L_DATA, L_LOCKED} lock_state_t;

  lock_state_t  lock_state;
  logic [127:0] reference;
  logic [127:0] lock_errors;
  logic         marker_seen;
  logic         first_word;
  logic         ref_load;
  logic         ref_advance;

  always_comb begin
    marker_seen = 1'b1;
    for (int lane = 0; lane < LANES; lane++)
      if (word[16*lane +: 16] != MARKER)
        marker_seen = 1'b0;
  end

  assign first_word  = lock_state == L_DATA && word_valid && !marker_seen;
  assign ref_load    = lock_state != L_LOCKED && !first_word;
  assign ref_advance = word_valid && (lock_state == L_LOCKED || first_word);
  assign lock_errors = word ^ reference;

  for (genvar lane = 0; lane < LANES; lane++) begin : g_reference
    prbs_gen #(.SKIP(LANE_SKIP * lane)) reference_gen (
      .clk       (clk),
      .rst_n     (rst_n),
      .long_poly (long_poly),
      .load      (ref_load),
      .advance   (ref_advance),
      .word      (reference[16*lane +: 16])
    );
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      lock_state <= L_FREE;
    else if (arm)
      lock_state <= L_MARKER;
    else if (word_valid)
      case (lock_state)
        L_MARKER: if (marker_seen)  lock_state <= L_DATA;
        L_DATA:   if (!marker_seen) lock_state <= L_LOCKED;
        default:  ;
      endcase

  // Count errors of the chosen kind over a window of words, then freeze them
  typedef enum logic [1:0] {W_IDLE, W_LOCK, W_COUNT, W_DRAIN} window_state_t;

  window_state_t window_state;
  logic          window_lockstep;
  logic [15:0]   words_left;
  logic          window_empty;
  logic [6:0]    lock_wait;
  logic          in_window;
  logic [127:0]  flagged;
  logic          flagged_valid;
  logic [3:0]    half_lane_counts [2 * LANES];
  logic          split_valid;
  logic [7:0]    lane_counts [LANES];
  logic          counted_valid;
  logic [7:0]    half_sums [2];
  logic [7:0]    half_counts [2];
  logic          halved_valid;
  logic [7:0]    word_total;
  logic          summed_valid;
  logic [2:0]    drain;
  logic [15:0]   error_sum;
  logic          error_overflow;
  logic [16:0]   error_next;
  logic [31:0]   bit_sum;

  // The sum saturates when it is read, through a sticky carry, because a compare
  // behind the adder missed the clk_rx period at the slow corner after routing.
  assign error_next = {1'b0, error_sum} + {9'd0, word_total};

  assign in_window = window_state == W_COUNT && word_valid
                     && (!window_lockstep || lock_state == L_LOCKED);

  // Register the flagged bits, the count of each half lane, each lane's count, the sums of
  // four lanes and the word's total, then accumulate. The lane count and the eight-way sum take
  // two stages each, because in one they missed the clk_rx period at the slow corner.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      flagged       <= '0;
      flagged_valid <= 1'b0;
      split_valid   <= 1'b0;
      counted_valid <= 1'b0;
      for (int half = 0; half < 2 * LANES; half++)
        half_lane_counts[half] <= '0;
      for (int lane = 0; lane < LANES; lane++)
        lane_counts[lane] <= '0;
    end else begin
      flagged       <= window_lockstep ? lock_errors : self_errors;
      flagged_valid <= in_window;
      split_valid   <= flagged_valid;
      counted_valid <= split_valid;
      for (int half = 0; half < 2 * LANES; half++)
        half_lane_counts[half] <= popcount8(flagged[8*half +: 8]);
      for (int lane = 0; lane < LANES; lane++)
        lane_counts[lane] <= {4'd0, half_lane_counts[2*lane]}
                             + {4'd0, half_lane_counts[2*lane + 1]};
    end

  always_comb
    for (int half = 0; half < 2; half++) begin
      half_sums[half] = '0;
      for (int lane = half * LANES / 2; lane < (half + 1) * LANES / 2; lane++)
        half_sums[half] = half_sums[half] + lane_counts[lane];
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      half_counts[0] <= '0;
      half_counts[1] <= '0;
      halved_valid   <= 1'b0;
      word_total     <= '0;
      summed_valid   <= 1'b0;
    end else begin
      half_counts[0] <= half_sums[0];
      half_counts[1] <= half_sums[1];
      halved_valid   <= counted_valid;
      word_total     <= half_counts[0] + half_counts[1];
      summed_valid   <= halved_valid;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      window_state    <= W_IDLE;
      window_lockstep <= 1'b0;
      words_left      <= '0;
      window_empty    <= 1'b1;
      lock_wait       <= '0;
      drain           <= '0;
      error_sum       <= '0;
      error_overflow  <= 1'b0;
      bit_sum         <= '0;
      errors          <= '0;
      bits            <= '0;
      done            <= 1'b0;
    end else begin
      done <= 1'b0;

      if (summed_valid) begin
        error_sum      <= error_next[15:0];
        error_overflow <= error_overflow | error_next[16];
        bit_sum        <= bit_sum + 32'd128;
      end

      // A new window replaces one still open
      if (start) begin
        window_lockstep <= lockstep;
        words_left      <= length;
        window_empty    <= length == '0;
        lock_wait       <= '0;
        error_sum       <= '0;
        error_overflow  <= 1'b0;
        bit_sum         <= '0;
        if (lockstep)
          window_state <= W_LOCK;
        else
          window_state <= W_COUNT;
      end else case (window_state)
        W_LOCK:
          if (lock_state == L_LOCKED)
            window_state <= W_COUNT;
          else if (word_valid) begin
            lock_wait <= lock_wait + 7'd1;
            // Report a window that never locked as all errors and no bits
            if (lock_wait == 7'(LOCK_WORDS - 1)) begin
              errors       <= 16'hFFFF;
              bits         <= '0;
              done         <= 1'b1;
              window_state <= W_IDLE;
            end
          end
        // The last word's count reaches error_sum on the fourth edge after this one.
        // The zero test is registered beside the count, because the decrement and the
        // test in series missed the clk_rx period at the slow corner.
        W_COUNT:
          if (window_empty) begin
            window_state <= W_DRAIN;
            drain        <= 3'd4;
          end else if (in_window) begin
            words_left   <= words_left - 16'd1;
            window_empty <= words_left == 16'd1;
          end
        W_DRAIN:
          if (drain == 3'd0) begin
            errors       <= error_overflow ? 16'hFFFF : error_sum;
            bits         <= bit_sum;
            done         <= 1'b1;
            window_state <= W_IDLE;
          end else
            drain <= drain - 3'd1;
        default:
          ;
      endcase
    end

endmodule
