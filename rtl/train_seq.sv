// Eye training and tracking
module train_seq
  import kradex_pkg::*;
#(
  // Counts in core cycles of 2 ns
  parameter int DELAY_SETTLE = 8,
  parameter int VREF_SETTLE  = 16,
  parameter int WALK_CYCLES  = 4,
  parameter int SWEEP_WORDS  = 64,
  parameter int MARKER_LEAD  = 24,
  parameter int STEP_LIMIT   = 512,
  parameter int TRAIN_LIMIT  = 20000,
  parameter int TRACK_LIMIT  = 2000,
  parameter int EDGE_CHECKS  = 5
) (
  input  logic        clk,
  input  logic        rst_n,
  // commands and settings
  input  logic        cmd_train,
  input  logic        cmd_track,
  input  logic        cmd_frame,
  input  logic        cmd_check,
  input  logic        cmd_clear,
  input  logic        delay_write,
  input  logic [6:0]  delay_wdata,
  input  logic        vref_write,
  input  logic [5:0]  vref_wdata,
  input  logic [15:0] check_words,
  input  logic        user_mode,
  input  logic        div_hold,
  input  logic        track_auto,
  input  logic [15:0] track_interval,
  // receive side
  output logic        rx_req,
  output rx_kind_t    rx_kind,
  output logic [15:0] rx_words,
  input  logic        rx_done,
  input  logic [15:0] rx_errors,
  input  logic [31:0] rx_bits,
  input  logic        rx_frame_ok,
  // transmit pattern
  output tx_source_t  tx_source,
  // codes and state
  output logic [6:0]  delay_index,
  output logic [5:0]  vref_code,
  output logic [15:0] status,
  output logic [6:0]  delay_low,
  output logic [6:0]  delay_high,
  output logic [5:0]  vref_low,
  output logic [5:0]  vref_high,
  output logic [15:0] run_cycles,
  output logic [15:0] last_errors,
  output logic [31:0] last_bits,
  output logic [15:0] track_count
);

  typedef enum logic [4:0] {
    S_IDLE,
    S_WALK,
    S_SETTLE,
    S_RX,
    S_DELAY_RESULT,
    S_DELAY_CHOOSE,
    S_VREF_RESULT,
    S_VREF_CHOOSE,
    S_FRAME_RESULT,
    S_VERIFY_RESULT,
    S_LOW_RESULT,
    S_HIGH_RESULT,
    S_TRACK_DONE,
    S_TRACK_BACK,
    S_FAIL
  } state_t;

  typedef enum logic [2:0] {OP_TRAIN, OP_TRACK, OP_FRAME, OP_CHECK, OP_WALK} op_t;

  state_t      state;
  state_t      after_walk;
  state_t      after_rx;
  op_t         op;
  logic [6:0]  delay_target;
  logic [5:0]  vref_target;
  logic [2:0]  walk_timer;
  logic [5:0]  wait_count;
  rx_kind_t    pending_kind;
  logic [15:0] pending_words;
  logic [16:0] step_timer;
  logic [15:0] run_limit;
  logic        pass;

  // Flags
  logic trained;
  logic timeout;
  logic closed_eye;
  logic vref_one_end;
  logic vref_both_ends;
  logic retrain_needed;
  logic framed;
  logic delay_end_run;

  // Delay sweep record. Of the runs clear of both ends, the first of the widest width and the
  // first one and two codes narrower are kept. A run from code 0 keeps its high code, and one
  // that reaches code 127 leaves its start in run_start with top_pass set.
  logic       in_run;
  logic [6:0] run_start;
  logic       any_pass;
  logic       any_fail;
  logic       top_pass;
  logic [6:0] inner_widest;
  logic [6:0] inner_start [3];
  logic [2:1] inner_found;
  logic       bottom_found;
  logic [6:0] bottom_high;

  // Vref sweep record
  logic       vref_in_run;
  logic [5:0] vref_run_start;
  logic [6:0] vref_widest;

  // Tracking
  logic [6:0] start_code;
  logic [2:0] checks_left;
  logic       edge_passed;
  logic [6:0] new_low;

  // Auto tracking interval
  logic [5:0]  prescale;
  logic [15:0] interval_count;

  logic at_target;
  logic busy;
  logic tracking;

  assign at_target = delay_index == delay_target && vref_code == vref_target;
  assign pass      = rx_errors == '0 && rx_bits != '0;
  assign busy      = state != S_IDLE;
  assign tracking  = busy && op == OP_TRACK;

  assign status = {6'd0, tracking, delay_end_run, framed, retrain_needed, vref_both_ends,
                   vref_one_end, closed_eye, timeout, trained, busy};

  // Run ends in the delay sweep
  logic       run_ends;
  logic [6:0] run_low;
  logic [6:0] run_high;
  logic [7:0] run_width;
  logic       run_inner;
  logic [7:0] widest;

  assign run_ends  = (in_run && !pass) || (pass && delay_index == 7'd127);
  assign run_low   = in_run ? run_start : delay_index;
  assign run_high  = pass ? delay_index : delay_index - 7'd1;
  assign run_width = {1'b0, run_high} - {1'b0, run_low} + 8'd1;
  assign run_inner = run_low != 7'd0 && run_high != 7'd127;
  assign widest    = {1'b0, inner_widest};

  // Choose the lowest inner run within two codes of the widest. With no inner run, the run
  // from code 0 wins unless the one reaching code 127 is more than two codes wider.
  logic [6:0] chosen_low;
  logic [6:0] chosen_width;
  logic [6:0] chosen_high;

  always_comb begin
    chosen_low   = inner_start[0];
    chosen_width = inner_widest;
    for (int k = 1; k < 3; k++)
      if (inner_found[k] && inner_start[k] < chosen_low) begin
        chosen_low   = inner_start[k];
        chosen_width = inner_widest - 7'(k);
      end
    if (inner_widest == '0) begin
      if (bottom_found && (!top_pass || {2'd0, bottom_high} + {2'd0, run_start} + 9'd3 >= 9'd128)) begin
        chosen_low   = '0;
        chosen_width = bottom_high + 7'd1;
      end else begin
        chosen_low   = run_start;
        chosen_width = 7'd0 - run_start;
      end
    end
  end

  assign chosen_high = chosen_low + chosen_width - 7'd1;

  // Vref run ends
  logic       vref_ends;
  logic [5:0] vref_run_low;
  logic [5:0] vref_run_high;
  logic [6:0] vref_width;

  assign vref_ends     = (vref_in_run && !pass) || (pass && vref_code == 6'd63);
  assign vref_run_low  = vref_in_run ? vref_run_start : vref_code;
  assign vref_run_high = pass ? vref_code : vref_code - 6'd1;
  assign vref_width    = {1'b0, vref_run_high} - {1'b0, vref_run_low} + 7'd1;

  // Start a training run from delay code 0
  task automatic start_training();
    op             <= OP_TRAIN;
    run_limit      <= 16'(TRAIN_LIMIT);
    run_cycles     <= '0;
    trained        <= 1'b0;
    timeout        <= 1'b0;
    closed_eye     <= 1'b0;
    vref_one_end   <= 1'b0;
    vref_both_ends <= 1'b0;
    framed         <= 1'b0;
    delay_end_run  <= 1'b0;
    tx_source      <= SRC_PRBS;
    delay_target   <= '0;
    vref_target    <= VREF_RESET;
    walk_timer     <= '0;
    in_run         <= 1'b0;
    any_pass       <= 1'b0;
    any_fail       <= 1'b0;
    top_pass       <= 1'b0;
    inner_widest   <= '0;
    inner_found    <= '0;
    bottom_found   <= 1'b0;
    wait_count     <= 6'(DELAY_SETTLE - 1);
    pending_kind   <= RX_CHECK_SELF;
    pending_words  <= 16'(SWEEP_WORDS);
    after_rx       <= S_DELAY_RESULT;
    after_walk     <= S_SETTLE;
    state          <= S_WALK;
  endtask

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= S_IDLE;
      after_walk     <= S_IDLE;
      after_rx       <= S_IDLE;
      op             <= OP_WALK;
      delay_index    <= DELAY_RESET;
      vref_code      <= VREF_RESET;
      delay_target   <= DELAY_RESET;
      vref_target    <= VREF_RESET;
      walk_timer     <= '0;
      wait_count     <= '0;
      pending_kind   <= RX_CHECK_SELF;
      pending_words  <= '0;
      step_timer     <= '0;
      run_limit      <= '0;
      run_cycles     <= '0;
      rx_req         <= 1'b0;
      rx_kind        <= RX_CHECK_SELF;
      rx_words       <= '0;
      tx_source      <= SRC_IDLE;
      trained        <= 1'b0;
      timeout        <= 1'b0;
      closed_eye     <= 1'b0;
      vref_one_end   <= 1'b0;
      vref_both_ends <= 1'b0;
      retrain_needed <= 1'b0;
      framed         <= 1'b0;
      delay_end_run  <= 1'b0;
      in_run         <= 1'b0;
      run_start      <= '0;
      any_pass       <= 1'b0;
      any_fail       <= 1'b0;
      top_pass       <= 1'b0;
      inner_widest   <= '0;
      for (int k = 0; k < 3; k++)
        inner_start[k] <= '0;
      inner_found    <= '0;
      bottom_found   <= 1'b0;
      bottom_high    <= '0;
      vref_in_run    <= 1'b0;
      vref_run_start <= '0;
      vref_widest    <= '0;
      delay_low      <= '0;
      delay_high     <= '0;
      vref_low       <= '0;
      vref_high      <= '0;
      start_code     <= '0;
      checks_left    <= '0;
      edge_passed    <= 1'b0;
      new_low        <= '0;
      last_errors    <= '0;
      last_bits      <= '0;
      track_count    <= '0;
      prescale       <= '0;
      interval_count <= '0;
    end else begin

      // Take new code targets while a register walk is under way
      if (state == S_WALK && op == OP_WALK) begin
        if (delay_write)
          delay_target <= delay_wdata;
        if (vref_write)
          vref_target <= vref_wdata;
      end

      if (cmd_clear) begin
        timeout        <= 1'b0;
        closed_eye     <= 1'b0;
        retrain_needed <= 1'b0;
      end

      // A held divider loses the word boundary
      if (div_hold)
        framed <= 1'b0;

      case (state)

        S_IDLE: begin
          if (trained && framed && user_mode && !div_hold)
            tx_source <= SRC_USER;
          else
            tx_source <= SRC_IDLE;

          // Run the interval counter while the link carries traffic
          if (track_auto && trained && framed) begin
            prescale <= prescale + 6'd1;
            if (prescale == 6'd63)
              interval_count <= interval_count + 16'd1;
          end else begin
            prescale       <= '0;
            interval_count <= '0;
          end

          if (cmd_train) begin
            start_training();
          end else if (cmd_track || (track_auto && trained && framed && interval_count == track_interval
                                     && track_interval != '0)) begin
            op             <= OP_TRACK;
            run_limit      <= 16'(TRACK_LIMIT);
            run_cycles     <= '0;
            retrain_needed <= 1'b0;
            start_code     <= delay_index;
            interval_count <= '0;
            tx_source      <= SRC_MARKER;
            wait_count     <= 6'(MARKER_LEAD - 1);
            pending_kind   <= RX_FRAME_CONFIRM;
            pending_words  <= '0;
            after_rx       <= S_FRAME_RESULT;
            state          <= S_SETTLE;
          end else if (cmd_frame || cmd_check) begin
            if (cmd_frame) begin
              op           <= OP_FRAME;
              framed       <= 1'b0;
              pending_kind <= RX_FRAME_HUNT;
            end else begin
              op           <= OP_CHECK;
              pending_kind <= RX_FRAME_CONFIRM;
            end
            run_limit      <= '0;
            run_cycles     <= '0;
            tx_source      <= SRC_MARKER;
            wait_count     <= 6'(MARKER_LEAD - 1);
            pending_words  <= '0;
            after_rx       <= S_FRAME_RESULT;
            state          <= S_SETTLE;
          end else if (delay_write || vref_write) begin
            op           <= OP_WALK;
            run_limit    <= '0;
            run_cycles   <= '0;
            if (delay_write)
              delay_target <= delay_wdata;
            if (vref_write)
              vref_target <= vref_wdata;
            walk_timer   <= '0;
            after_walk   <= S_IDLE;
            state        <= S_WALK;
          end
        end

        // Move each code one step at a time
        S_WALK:
          if (at_target)
            state <= after_walk;
          else if (walk_timer == '0) begin
            walk_timer <= 3'(WALK_CYCLES - 1);
            if (delay_index < delay_target)
              delay_index <= delay_index + 7'd1;
            else if (delay_index > delay_target)
              delay_index <= delay_index - 7'd1;
            if (vref_code < vref_target)
              vref_code <= vref_code + 6'd1;
            else if (vref_code > vref_target)
              vref_code <= vref_code - 6'd1;
          end else
            walk_timer <= walk_timer - 3'd1;

        S_SETTLE:
          if (wait_count == '0) begin
            rx_req     <= ~rx_req;
            rx_kind    <= pending_kind;
            rx_words   <= pending_words;
            step_timer <= '0;
            state      <= S_RX;
          end else
            wait_count <= wait_count - 6'd1;

        S_RX:
          if (rx_done)
            state <= after_rx;
          else begin
            step_timer <= step_timer + 17'd1;
            if (step_timer == {1'b0, rx_words} + 17'(STEP_LIMIT)) begin
              if (op == OP_TRACK) begin
                delay_target <= start_code;
                walk_timer   <= '0;
                after_walk   <= S_TRACK_BACK;
                state        <= S_WALK;
              end else begin
                closed_eye <= op == OP_TRAIN;
                state      <= S_FAIL;
              end
            end
          end

        // Record each delay code and keep the runs that the choice can take
        S_DELAY_RESULT: begin
          any_pass <= any_pass | pass;
          any_fail <= any_fail | !pass;
          if (pass && !in_run) begin
            in_run    <= 1'b1;
            run_start <= delay_index;
          end
          if (run_ends) begin
            in_run <= 1'b0;

            // Keep the first inner run of each width down to two codes below the widest, and
            // move the records down when a wider run arrives
            if (run_inner) begin
              if (run_width > widest) begin
                inner_widest   <= run_width[6:0];
                inner_start[0] <= run_low;
                inner_start[1] <= inner_start[0];
                inner_start[2] <= run_width == widest + 8'd1 ? inner_start[1] : inner_start[0];
                inner_found[1] <= run_width == widest + 8'd1 && widest != '0;
                inner_found[2] <= run_width == widest + 8'd1 ? inner_found[1]
                                                             : run_width == widest + 8'd2 && widest != '0;
              end else if (run_width + 8'd1 == widest && !inner_found[1]) begin
                inner_start[1] <= run_low;
                inner_found[1] <= 1'b1;
              end else if (run_width + 8'd2 == widest && !inner_found[2]) begin
                inner_start[2] <= run_low;
                inner_found[2] <= 1'b1;
              end
            end

            // Keep the run from code 0
            if (run_low == '0) begin
              bottom_found <= 1'b1;
              bottom_high  <= run_high;
            end
          end
          if (delay_index == 7'd127) begin
            top_pass <= pass;
            state    <= S_DELAY_CHOOSE;
          end else begin
            delay_index <= delay_index + 7'd1;
            delay_target <= delay_index + 7'd1;
            wait_count  <= 6'(DELAY_SETTLE - 1);
            state       <= S_SETTLE;
          end
        end

        // Take the chosen run and centre the delay in it
        S_DELAY_CHOOSE:
          if (!any_pass) begin
            closed_eye <= 1'b1;
            state      <= S_FAIL;
          end else if (!any_fail)
            state <= S_FAIL;
          else begin
            delay_low     <= chosen_low;
            delay_high    <= chosen_high;
            delay_end_run <= inner_widest == '0;
            delay_target  <= 7'(({1'b0, chosen_low} + {1'b0, chosen_high}) >> 1);
            vref_target   <= '0;
            walk_timer    <= '0;
            vref_in_run   <= 1'b0;
            vref_widest   <= '0;
            wait_count    <= 6'(VREF_SETTLE - 1);
            pending_kind  <= RX_CHECK_SELF;
            pending_words <= 16'(SWEEP_WORDS);
            after_rx      <= S_VREF_RESULT;
            after_walk    <= S_SETTLE;
            state         <= S_WALK;
          end

        // Record each Vref code and keep the widest run
        S_VREF_RESULT: begin
          if (pass && !vref_in_run) begin
            vref_in_run    <= 1'b1;
            vref_run_start <= vref_code;
          end
          if (vref_ends) begin
            vref_in_run <= 1'b0;
            if (vref_width > vref_widest) begin
              vref_widest <= vref_width;
              vref_low    <= vref_run_low;
              vref_high   <= vref_run_high;
            end
          end
          if (vref_code == 6'd63)
            state <= S_VREF_CHOOSE;
          else begin
            vref_code   <= vref_code + 6'd1;
            vref_target <= vref_code + 6'd1;
            wait_count  <= 6'(VREF_SETTLE - 1);
            state       <= S_SETTLE;
          end
        end

        // Centre Vref and flag a run that reaches the ends of the ladder
        S_VREF_CHOOSE:
          if (vref_widest == '0) begin
            closed_eye <= 1'b1;
            state      <= S_FAIL;
          end else begin
            vref_one_end   <= (vref_low == 6'd0) != (vref_high == 6'd63);
            vref_both_ends <= vref_low == 6'd0 && vref_high == 6'd63;
            vref_target    <= 6'(({1'b0, vref_low} + {1'b0, vref_high} + 7'd1) >> 1);
            walk_timer     <= '0;
            tx_source      <= SRC_MARKER;
            wait_count     <= 6'(MARKER_LEAD - 1);
            pending_kind   <= RX_FRAME_HUNT;
            pending_words  <= '0;
            after_rx       <= S_FRAME_RESULT;
            after_walk     <= S_SETTLE;
            state          <= S_WALK;
          end

        // Start the pattern for the lockstep compare once the markers are found
        S_FRAME_RESULT:
          if (!rx_frame_ok) begin
            last_errors <= 16'hFFFF;
            last_bits   <= '0;
            if (op == OP_CHECK) begin
              tx_source <= SRC_IDLE;
              state     <= S_IDLE;
            end else if (op == OP_TRACK) begin
              delay_target <= start_code;
              walk_timer   <= '0;
              after_walk   <= S_TRACK_BACK;
              state        <= S_WALK;
            end else
              state <= S_FAIL;
          end else begin
            tx_source <= SRC_PRBS;
            if (op == OP_TRACK) begin
              delay_target  <= delay_low > 7'd125 ? 7'd127 : delay_low + 7'd2;
              checks_left   <= 3'(EDGE_CHECKS);
              edge_passed   <= 1'b0;
              walk_timer    <= '0;
              wait_count    <= 6'(DELAY_SETTLE - 1);
              pending_kind  <= RX_CHECK_LOCK;
              pending_words <= 16'(SWEEP_WORDS);
              after_rx      <= S_LOW_RESULT;
              after_walk    <= S_SETTLE;
              state         <= S_WALK;
            end else begin
              wait_count    <= '0;
              pending_kind  <= RX_CHECK_LOCK;
              pending_words <= op == OP_CHECK ? check_words : 16'(SWEEP_WORDS);
              after_rx      <= S_VERIFY_RESULT;
              state         <= S_SETTLE;
            end
          end

        S_VERIFY_RESULT: begin
          last_errors <= rx_errors;
          last_bits   <= rx_bits;
          if (op == OP_CHECK)
            state <= S_IDLE;
          else if (pass) begin
            framed <= 1'b1;
            if (op == OP_TRAIN)
              trained <= 1'b1;
            state <= S_IDLE;
          end else
            state <= S_FAIL;
        end

        // Find the low edge again, stepping down from two codes inside it
        S_LOW_RESULT:
          if (pass) begin
            edge_passed <= 1'b1;
            new_low     <= delay_index;
            if (checks_left == 3'd1 || delay_index == '0) begin
              delay_target <= start_code;
              walk_timer   <= '0;
              after_walk   <= S_TRACK_BACK;
              state        <= S_WALK;
            end else begin
              checks_left  <= checks_left - 3'd1;
              delay_index  <= delay_index - 7'd1;
              delay_target <= delay_index - 7'd1;
              wait_count   <= 6'(DELAY_SETTLE - 1);
              state        <= S_SETTLE;
            end
          end else if (!edge_passed) begin
            delay_target <= start_code;
            walk_timer   <= '0;
            after_walk   <= S_TRACK_BACK;
            state        <= S_WALK;
          end else begin
            delay_target <= delay_high < 7'd2 ? 7'd0 : delay_high - 7'd2;
            checks_left  <= 3'(EDGE_CHECKS);
            edge_passed  <= 1'b0;
            walk_timer   <= '0;
            wait_count   <= 6'(DELAY_SETTLE - 1);
            after_rx     <= S_HIGH_RESULT;
            after_walk   <= S_SETTLE;
            state        <= S_WALK;
          end

        // Find the high edge the same way, stepping up
        S_HIGH_RESULT:
          if (pass) begin
            edge_passed <= 1'b1;
            if (checks_left == 3'd1 || delay_index == 7'd127) begin
              delay_target <= start_code;
              walk_timer   <= '0;
              after_walk   <= S_TRACK_BACK;
              state        <= S_WALK;
            end else begin
              checks_left  <= checks_left - 3'd1;
              delay_index  <= delay_index + 7'd1;
              delay_target <= delay_index + 7'd1;
              wait_count   <= 6'(DELAY_SETTLE - 1);
              state        <= S_SETTLE;
            end
          end else if (!edge_passed) begin
            delay_target <= start_code;
            walk_timer   <= '0;
            after_walk   <= S_TRACK_BACK;
            state        <= S_WALK;
          end else begin
            delay_low    <= new_low;
            delay_high   <= delay_index - 7'd1;
            delay_target <= 7'(({1'b0, new_low} + {1'b0, delay_index} - 8'd1) >> 1);
            walk_timer   <= '0;
            after_walk   <= S_TRACK_DONE;
            state        <= S_WALK;
          end

        S_TRACK_DONE: begin
          track_count <= track_count + 16'd1;
          state       <= S_IDLE;
        end

        // Retrain from the start code once tracking has lost the window
        S_TRACK_BACK: begin
          retrain_needed <= 1'b1;
          start_training();
        end

        S_FAIL: begin
          timeout   <= 1'b1;
          tx_source <= SRC_IDLE;
          if (op == OP_TRAIN)
            trained <= 1'b0;
          state <= S_IDLE;
        end

        default:
          state <= S_IDLE;
      endcase

      // Count the run against its limit, ahead of any step above. A retrain restarts the count.
      // Tracking that runs out walks back to its start code and stops there with the time-out
      // flag, without a retrain, because a receive side that answers this slowly would stall
      // the retrain too.
      if (busy && state != S_TRACK_BACK) begin
        if (run_cycles != 16'hFFFF)
          run_cycles <= run_cycles + 16'd1;
        if (run_limit != '0 && run_cycles == run_limit && state != S_FAIL) begin
          if (op == OP_TRACK) begin
            retrain_needed <= 1'b1;
            delay_target   <= start_code;
            walk_timer     <= '0;
            after_walk     <= S_FAIL;
            state          <= S_WALK;
          end else begin
            closed_eye <= 1'b1;
            state      <= S_FAIL;
          end
        end
      end
    end

endmodule
