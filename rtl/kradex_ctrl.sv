// Kradex byte logic
module kradex_ctrl
  import kradex_pkg::*;
(
  // core
  input  logic         clk_core,
  input  logic         rst_core_n,
  input  logic         reg_write,
  input  logic [4:0]   reg_addr,
  input  logic [31:0]  reg_wdata,
  output logic [31:0]  reg_rdata,
  input  logic [127:0] tx_data,
  output logic         tx_ready,
  output logic [15:0]  status,
  // transmit
  input  logic         clk_tx,
  output logic [71:0]  tx_word,
  // receive
  input  logic         clk_rx,
  input  logic [71:0]  rx_word,
  output logic [127:0] rx_data,
  output logic         rx_valid,
  // analog controls
  output logic [6:0]   dly_code,
  output logic [5:0]   vref_code,
  output logic [1:0]   drive_code,
  output logic         div_rst_n
);

  // Resets, asserted at once and released on each clock. The transmit side holds no state that
  // needs one.
  logic rst_n;
  logic rst_rx_n;

  reset_sync core_reset (.clk(clk_core), .rst_in_n(rst_core_n), .rst_out_n(rst_n));
  reset_sync rx_reset   (.clk(clk_rx),   .rst_in_n(rst_core_n), .rst_out_n(rst_rx_n));

  // Registers
  logic        long_poly;
  logic        dbi_enable;
  logic        user_mode;
  logic        div_hold;
  logic        track_auto;
  logic [15:0] check_words;
  logic [15:0] track_interval;
  logic        cmd_train;
  logic        cmd_track;
  logic        cmd_frame;
  logic        cmd_check;
  logic        cmd_clear;
  logic        delay_write;
  logic        vref_write;
  logic [6:0]  delay_wdata;
  logic [5:0]  vref_wdata;
  logic [6:0]  delay_index;
  logic [5:0]  vref_index;
  logic [15:0] last_errors;
  logic [31:0] last_bits;
  logic [15:0] run_cycles;
  logic [6:0]  delay_low;
  logic [6:0]  delay_high;
  logic [5:0]  vref_low;
  logic [5:0]  vref_high;
  logic [3:0]  frame_offset;
  logic [15:0] track_count;

  regs registers (
    .clk            (clk_core),
    .rst_n          (rst_n),
    .reg_write      (reg_write),
    .reg_addr       (reg_addr),
    .reg_wdata      (reg_wdata),
    .reg_rdata      (reg_rdata),
    .long_poly      (long_poly),
    .dbi_enable     (dbi_enable),
    .user_mode      (user_mode),
    .div_hold       (div_hold),
    .track_auto     (track_auto),
    .drive_code     (drive_code),
    .check_words    (check_words),
    .track_interval (track_interval),
    .cmd_train      (cmd_train),
    .cmd_track      (cmd_track),
    .cmd_frame      (cmd_frame),
    .cmd_check      (cmd_check),
    .cmd_clear      (cmd_clear),
    .delay_write    (delay_write),
    .vref_write     (vref_write),
    .delay_wdata    (delay_wdata),
    .vref_wdata     (vref_wdata),
    .delay_index    (delay_index),
    .vref_code      (vref_index),
    .status         (status),
    .last_errors    (last_errors),
    .last_bits      (last_bits),
    .run_cycles     (run_cycles),
    .delay_low      (delay_low),
    .delay_high     (delay_high),
    .vref_low       (vref_low),
    .vref_high      (vref_high),
    .frame_offset   (frame_offset),
    .track_count    (track_count)
  );

  // Training
  logic        rx_req;
  rx_kind_t    rx_kind;
  logic [15:0] rx_words;
  logic        rx_done;
  logic [15:0] rx_errors;
  logic [31:0] rx_bits;
  logic        rx_frame_ok;
  tx_source_t  tx_source;

  train_seq sequencer (
    .clk            (clk_core),
    .rst_n          (rst_n),
    .cmd_train      (cmd_train),
    .cmd_track      (cmd_track),
    .cmd_frame      (cmd_frame),
    .cmd_check      (cmd_check),
    .cmd_clear      (cmd_clear),
    .delay_write    (delay_write),
    .delay_wdata    (delay_wdata),
    .vref_write     (vref_write),
    .vref_wdata     (vref_wdata),
    .check_words    (check_words),
    .user_mode      (user_mode),
    .div_hold       (div_hold),
    .track_auto     (track_auto),
    .track_interval (track_interval),
    .rx_req         (rx_req),
    .rx_kind        (rx_kind),
    .rx_words       (rx_words),
    .rx_done        (rx_done),
    .rx_errors      (rx_errors),
    .rx_bits        (rx_bits),
    .rx_frame_ok    (rx_frame_ok),
    .tx_source      (tx_source),
    .delay_index    (delay_index),
    .vref_code      (vref_index),
    .status         (status),
    .delay_low      (delay_low),
    .delay_high     (delay_high),
    .vref_low       (vref_low),
    .vref_high      (vref_high),
    .run_cycles     (run_cycles),
    .last_errors    (last_errors),
    .last_bits      (last_bits),
    .track_count    (track_count)
  );

  // Analog controls. The delay line takes all seven code bits on its selected tap, so the index
  // goes out in Gray code and a one-index step changes one bit under that register.
  always_ff @(posedge clk_core or negedge rst_n)
    if (!rst_n) begin
      dly_code  <= gray7(DELAY_RESET);
      vref_code <= VREF_RESET;
      div_rst_n <= 1'b0;
    end else begin
      dly_code  <= gray7(delay_index);
      vref_code <= vref_index;
      div_rst_n <= !div_hold;
    end

  // Transmit pattern
  logic [127:0] prbs_data;
  logic [127:0] pattern;
  logic [127:0] dq_word;
  logic [15:0]  dbi_word;
  logic         core_tag;

  // The generators load their seeds while the source is not PRBS, which it is not in reset
  for (genvar lane = 0; lane < LANES; lane++) begin : g_transmit
    prbs_gen #(.SKIP(LANE_SKIP * lane)) pattern_gen (
      .clk       (clk_core),
      .long_poly (long_poly),
      .load      (tx_source != SRC_PRBS),
      .word      (prbs_data[16*lane +: 16])
    );
  end

  assign tx_ready = tx_source == SRC_USER;

  // Register the pattern, because tx_data arrives late in the core cycle and the encoder's
  // recurrence behind it missed the period at ss. The register has no reset: it loads on every
  // edge, and the source is idle in reset.
  always_ff @(posedge clk_core)
    case (tx_source)
      SRC_PRBS:   pattern <= prbs_data;
      SRC_MARKER: pattern <= {LANES{MARKER}};
      SRC_USER:   pattern <= tx_data;
      default:    pattern <= '0;
    endcase

  // Tag the core cycles for the transmit gearbox
  always_ff @(posedge clk_core or negedge rst_n)
    if (!rst_n)
      core_tag <= 1'b0;
    else
      core_tag <= ~core_tag;

  dbi_enc encoder (
    .clk      (clk_core),
    .rst_n    (rst_n),
    .enable   (dbi_enable),
    .data     (pattern),
    .dq_word  (dq_word),
    .dbi_word (dbi_word)
  );

  gear_tx transmit_gear (
    .clk_tx    (clk_tx),
    .core_word ({dbi_word, dq_word}),
    .core_tag  (core_tag),
    .tx_word   (tx_word)
  );

  // Receive side settings
  logic rx_long_poly;
  logic rx_dbi_enable;

  sync2 #(.WIDTH(2)) settings_sync (
    .clk   (clk_rx),
    .rst_n (rst_rx_n),
    .d     ({long_poly, dbi_enable}),
    .q     ({rx_long_poly, rx_dbi_enable})
  );

  // Receive gear, decode and framing
  logic [127:0] geared;
  logic         geared_valid;
  logic [127:0] decoded_q;
  logic         decoded_valid;
  logic         frame_start;
  logic         frame_slip;
  logic         frame_done;
  logic         frame_ok;
  logic [3:0]   offset;

  gear_rx receive_gear (
    .clk           (clk_rx),
    .rst_n         (rst_rx_n),
    .rx_word       (rx_word),
    .dbi_enable    (rx_dbi_enable),
    .word          (geared),
    .word_valid    (geared_valid),
    .frame_start   (frame_start),
    .slip_allowed  (frame_slip),
    .decoded       (decoded_q),
    .decoded_valid (decoded_valid),
    .frame_done    (frame_done),
    .frame_ok      (frame_ok),
    .offset        (offset)
  );

  // Register each decoded word. The word has no reset: the gearbox holds its phase in reset with
  // geared_valid set, so the register loads on every edge and flushes.
  always_ff @(posedge clk_rx)
    if (geared_valid)
      decoded_q <= geared;

  always_ff @(posedge clk_rx or negedge rst_rx_n)
    if (!rst_rx_n)
      decoded_valid <= 1'b0;
    else
      decoded_valid <= geared_valid;

  assign rx_data  = decoded_q;
  assign rx_valid = decoded_valid;

  // Checker
  logic        check_start;
  logic        check_lockstep;
  logic [15:0] check_length;
  logic        check_done;
  logic [15:0] check_errors;
  logic [31:0] check_bits;

  prbs_chk pattern_checker (
    .clk        (clk_rx),
    .rst_n      (rst_rx_n),
    .long_poly  (rx_long_poly),
    .word       (decoded_q),
    .word_valid (decoded_valid),
    .arm        (frame_done && frame_ok),
    .start      (check_start),
    .lockstep   (check_lockstep),
    .length     (check_length),
    .done       (check_done),
    .errors     (check_errors),
    .bits       (check_bits)
  );

  // Take requests from the core on the synchronised toggle. The kind and length are not
  // synchronised, because they are set with the toggle and held until the next request.
  logic req_synced;
  logic req_seen;
  logic done_toggle;
  logic done_tag;

  sync2 request_sync (.clk(clk_rx), .rst_n(rst_rx_n), .d(rx_req), .q(req_synced));

  assign check_start    = req_synced != req_seen && (rx_kind == RX_CHECK_SELF || rx_kind == RX_CHECK_LOCK);
  assign check_lockstep = rx_kind == RX_CHECK_LOCK;
  assign check_length   = rx_words;
  assign frame_start    = req_synced != req_seen && (rx_kind == RX_FRAME_HUNT || rx_kind == RX_FRAME_CONFIRM);
  assign frame_slip     = rx_kind == RX_FRAME_HUNT;

  // Toggle done with each result, tagged with the last request seen. The checker's counts and
  // the frame result hold from there to the next request, and the tag to the next result.
  always_ff @(posedge clk_rx or negedge rst_rx_n)
    if (!rst_rx_n) begin
      req_seen    <= 1'b0;
      done_toggle <= 1'b0;
      done_tag    <= 1'b0;
    end else begin
      req_seen <= req_synced;
      if (check_done || frame_done) begin
        done_toggle <= ~done_toggle;
        done_tag    <= req_seen;
      end
    end

  // Take the results into the core one cycle after the synchronised done flag. Only the toggle
  // is synchronised: the results and the tag settle on clk_rx before it toggles, and the core
  // sends its next request only after taking them. A result of an earlier request, one that
  // timed out, is dropped.
  logic done_synced;
  logic done_seen;
  logic done_edge;

  sync2 done_sync (.clk(clk_core), .rst_n(rst_n), .d(done_toggle), .q(done_synced));

  always_ff @(posedge clk_core or negedge rst_n)
    if (!rst_n) begin
      done_seen    <= 1'b0;
      done_edge    <= 1'b0;
      rx_done      <= 1'b0;
      rx_errors    <= '0;
      rx_bits      <= '0;
      rx_frame_ok  <= 1'b0;
      frame_offset <= '0;
    end else begin
      done_seen <= done_synced;
      done_edge <= done_synced != done_seen;
      rx_done   <= done_edge && done_tag == rx_req;
      if (done_edge) begin
        rx_errors    <= check_errors;
        rx_bits      <= check_bits;
        rx_frame_ok  <= frame_ok;
        frame_offset <= offset;
      end
    end

endmodule
