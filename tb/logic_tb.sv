// Logic testbench on the byte model
`timescale 1ps/1fs
module logic_tb;
  import kradex_pkg::*;

  // Strobe drift applied during traffic (design review L2, ss figure), and its duration. Tracking
  // finds an edge only if it moved at most one code outward since the last run, and edges found
  // from one run to the next scatter by about a code, so the drift between runs (2.2 us apart
  // here) is held near a quarter of a fine step. The drift shortens the strobe delay, so the
  // window moves up the range.
  localparam real DRIFT_PS = -52.0;
  localparam real DRIFT_US = 200.0;
  localparam int  DRIFT_INTERVAL = 1;

  // Window moved at once for the tracking failure case (design review L6)
  localparam real JUMP_PS = 40.0;

  // A tracking run ends after ten checks, in 1000 to 1300 cycles, so no eye of the model takes it to
  // its limit of 2000. The time-out case loads the running limit with this value once tracking has
  // started, which stops the run part way through its edge search.
  localparam int SHORT_TRACK_LIMIT = 600;

  localparam int TRAIN_WAIT_CYCLES = 25000;
  localparam int STEP_MAX = 1;
  localparam longint TIME_LIMIT_PS = 64'd2_000_000_000;

  // Clocks, with the core clock made from the transmit clock
  logic clk_tx = 1'b0;
  logic clk_core = 1'b0;
  logic rst_core_n = 1'b0;

  always #500 clk_tx = ~clk_tx;
  always @(posedge clk_tx) clk_core <= ~clk_core;

  // Logic and model
  logic         reg_write = 1'b0;
  logic [4:0]   reg_addr = '0;
  logic [31:0]  reg_wdata = '0;
  logic [31:0]  reg_rdata;
  logic [127:0] tx_data;
  logic         tx_ready;
  logic [15:0]  status;
  logic [71:0]  tx_word;
  logic         clk_rx;
  logic [71:0]  rx_word;
  logic [127:0] rx_data;
  logic         rx_valid;
  logic [6:0]   dly_code;
  logic [5:0]   vref_code;
  logic [1:0]   drive_code;
  logic         div_rst_n;
  real          skew_ps = 0.0;
  real          swing_scale = 1.0;
  real          shift_mv = 0.0;
  logic [3:0]   start_ui = '0;
  logic [2:0]   dbi_slip_ui = '0;

  kradex_ctrl dut (.*);
  kradex_model model (.*);

  // Bookkeeping
  string case_name = "";
  int    case_failures = 0;
  int    failures = 0;
  int    cases_failed = 0;
  int    listed_misses = 0;
  longint prbs_bits = 0;
  int    closed_eye_flag = -1;

  function automatic void check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      case_failures++;
      $display("logic_tb: %s: FAIL %s", case_name, message);
    end
  endfunction

  task automatic case_begin(input string name);
    case_name = name;
    case_failures = 0;
    $display("logic_tb: %s: start at %0.3f us", name, $realtime / 1.0e6);
  endtask

  task automatic case_end();
    if (case_failures == 0)
      $display("logic_tb: %s: pass", case_name);
    else begin
      cases_failed++;
      $display("logic_tb: %s: fail, %0d checks", case_name, case_failures);
    end
  endtask

  // Register access on the core clock
  `include "core_access.svh"

  // Delay index of a Gray code
  function automatic int index_of(input logic [6:0] code);
    logic [6:0] index;
    for (int position = 0; position < 7; position++)
      index[position] = ^(code >> position);
    return int'(index);
  endfunction

  // Index near a code with the sampling instant closest to the model's eye centre
  function automatic int true_centre(input int near);
    int best;
    real best_offset;
    real offset;
    best = near;
    best_offset = 1.0e9;
    for (int index = near - 16; index <= near + 16; index++)
      if (index >= 0 && index < 128) begin
        offset = model.centre_offset_ps(index);
        if ((offset < 0.0 ? -offset : offset) < best_offset) begin
          best_offset = offset < 0.0 ? -offset : offset;
          best = index;
        end
      end
    return best;
  endfunction

  // Delay index when the retrain-needed flag rises
  int back_index = -1;
  always @(posedge status[6]) back_index = index_of(dly_code);

  // Train and report the codes
  int train_index;
  int train_vref;
  int train_low;
  int train_high;
  int train_cycles;
  logic [15:0] train_status;

  task automatic train(output bit finished);
    write_register(ADDR_CMD, 32'h1);
    wait_idle(TRAIN_WAIT_CYCLES, finished);
    read_result();
  endtask

  task automatic read_result();
    logic [31:0] value;
    read_register(ADDR_STATUS, value);
    train_status = value[15:0];
    read_register(ADDR_DELAY, value);
    train_index = int'(value[6:0]);
    read_register(ADDR_VREF, value);
    train_vref = int'(value[5:0]);
    read_register(ADDR_DELAY_EDGES, value);
    train_low = int'(value[6:0]);
    train_high = int'(value[14:8]);
    read_register(ADDR_TRAIN_CYCLES, value);
    train_cycles = int'(value[15:0]);
    $display("logic_tb: %s: status %h, delay %0d (run %0d to %0d), Vref %0d, %0.2f us", case_name,
             train_status, train_index, train_low, train_high, train_vref, 2.0e-3 * real'(train_cycles));
  endtask

  task automatic check_centred(input string what);
    int centre;
    centre = true_centre(train_index);
    $display("logic_tb: %s: %s index %0d, model centre %0d (%0.1f ps from it, run edges at %0.1f and %0.1f ps)",
             case_name, what, train_index, centre, model.centre_offset_ps(train_index),
             model.centre_offset_ps(train_low), model.centre_offset_ps(train_high));
    if (!train_status[8])
      check(train_index - centre <= 2 && centre - train_index <= 2,
            $sformatf("%s index %0d is more than two fine steps from the model's centre %0d", what, train_index,
                      centre));
    else begin
      // A run cut by an end of the range hides its true edge, so training centres the visible part
      // and can sit up to half the hidden width off. Hold it to that rule and to 0.3 UI of margin, and
      // list a miss of the two-step bound rather than count it.
      check(2 * train_index - (train_low + train_high) <= 2 && (train_low + train_high) - 2 * train_index <= 2,
            $sformatf("%s index %0d is not the middle of the visible run %0d to %0d", what, train_index,
                      train_low, train_high));
      check(-model.centre_offset_ps(train_low) >= 37.5 && model.centre_offset_ps(train_high) >= 37.5,
            $sformatf("%s index %0d keeps less than 0.3 UI to an edge of the visible run", what, train_index));
      if (train_index - centre > 2 || centre - train_index > 2) begin
        listed_misses++;
        $display("logic_tb: %s: listed miss, %s index %0d is more than two fine steps from the model's centre %0d",
                 case_name, what, train_index, centre);
      end
    end
  endtask

  task automatic check_trained(input string what);
    check(finished_ok(train_status), $sformatf("%s did not train (status %h)", what, train_status));
  endtask

  function automatic bit finished_ok(input logic [15:0] flags);
    return flags[1] && !flags[2] && !flags[3] && flags[7] && !flags[0];
  endfunction

  // Every code change is one step, and a delay step changes one code bit
  int step_errors = 0;
  int last_index = -1;
  int last_vref = -1;
  logic [6:0] last_dly_code;

  always @(dly_code or vref_code) if (rst_core_n) begin
    if (last_index >= 0 && index_of(dly_code) != last_index
        && (index_of(dly_code) - last_index > STEP_MAX || last_index - index_of(dly_code) > STEP_MAX)) begin
      step_errors++;
      $display("logic_tb: delay index jumped from %0d to %0d", last_index, index_of(dly_code));
    end
    if (last_index >= 0 && ((dly_code ^ last_dly_code) & ((dly_code ^ last_dly_code) - 7'd1)) != 7'd0) begin
      step_errors++;
      $display("logic_tb: dly_code changed from %b to %b", last_dly_code, dly_code);
    end
    last_dly_code = dly_code;
    if (last_vref >= 0 && int'(vref_code) != last_vref
        && (int'(vref_code) - last_vref > STEP_MAX || last_vref - int'(vref_code) > STEP_MAX)) begin
      step_errors++;
      $display("logic_tb: Vref code jumped from %0d to %0d", last_vref, vref_code);
    end
    last_index = index_of(dly_code);
    last_vref = int'(vref_code);
  end

  // DBI-AC rule on every transmitted UI: the byte is inverted exactly when more than four
  // lines would toggle against the byte sent before it
  int dbi_errors = 0;
  longint dbi_ui = 0;
  logic [7:0] sent_before = '0;

  always @(posedge clk_tx) if (rst_core_n) begin
    for (int ui = 0; ui < 8; ui++) begin
      logic [7:0] sent;
      logic [7:0] data;
      logic       flag;
      int         toggles;
      for (int lane = 0; lane < 8; lane++)
        sent[lane] = tx_word[8*lane + ui];
      flag = tx_word[64 + ui];
      data = flag ? ~sent : sent;
      toggles = $countones(data ^ sent_before);
      if (flag != (toggles > 4)) begin
        if (dbi_errors < 5)
          $display("logic_tb: DBI flag %0d at transmitted UI %0d with %0d toggles", flag, dbi_ui, toggles);
        dbi_errors++;
      end
      sent_before = sent;
      dbi_ui++;
    end
  end

  // Decoded transmit stream, kept while a capture is on
  localparam int CAPTURE_UI = 65536;
  bit         capturing = 1'b0;
  int         captured = 0;
  logic [7:0] capture [CAPTURE_UI];

  always @(posedge clk_tx) if (capturing) begin
    for (int ui = 0; ui < 8; ui++)
      if (captured < CAPTURE_UI) begin
        for (int lane = 0; lane < 8; lane++)
          capture[captured][lane] = tx_word[8*lane + ui] ^ tx_word[64 + ui];
        captured++;
      end
  end

  // Reference sequence from the all-ones register, x^7 + x^6 + 1 or x^15 + x^14 + 1
  bit reference [CAPTURE_UI];

  task automatic make_reference(input bit long_poly, input int count);
    logic [14:0] register;
    bit          next;
    register = '1;
    for (int n = 0; n < count; n++) begin
      next = long_poly ? register[14] ^ register[13] : register[6] ^ register[5];
      register = {register[13:0], next};
      reference[n] = next;
    end
  endtask

  // Each lane's transmitted stream after the markers against the reference, lane d advanced by 17 d
  task automatic check_stream(input bit long_poly, input int words, output int mismatches);
    int start;
    int bits;
    bit found;
    bits = 16 * words;
    make_reference(long_poly, bits + 17 * 8 + 64);
    found = 1'b0;
    start = 0;
    for (int position = 0; position + bits < captured && !found; position++) begin
      found = 1'b1;
      for (int n = 0; n < 64 && found; n++)
        if (capture[position + n][0] != reference[n])
          found = 1'b0;
      if (found)
        start = position;
    end
    mismatches = 0;
    if (!found) begin
      mismatches = bits;
      return;
    end
    for (int lane = 0; lane < 8; lane++)
      for (int n = 0; n < bits; n++)
        if (capture[start + n][lane] != reference[n + LANE_SKIP * lane])
          mismatches++;
  endtask

  // User words carry their number and a hash of it, so that each arrives exactly once and in order
  function automatic logic [127:0] user_word(input int unsigned number);
    logic [63:0] hash;
    hash = 64'h6A09E667F3BCC909 ^ {32'd0, number};
    hash = (hash ^ (hash >> 33)) * 64'hFF51AFD7ED558CCD;
    hash = (hash ^ (hash >> 33)) * 64'hC4CEB9FE1A85EC53;
    hash = hash ^ (hash >> 33);
    return {hash, ~hash[31:0], number};
  endfunction

  int unsigned user_sent = 0;
  int unsigned user_expected = 0;
  int          user_received = 0;
  int          user_errors = 0;

  initial tx_data = user_word(0);

  always @(posedge clk_core) if (tx_ready) begin
    user_sent <= user_sent + 1;
    tx_data   <= user_word(user_sent + 1);
  end

  always @(posedge clk_rx) if (rx_valid && rx_data == user_word(rx_data[31:0])) begin
    if (rx_data[31:0] != user_expected) begin
      if (user_errors < 5)
        $display("logic_tb: user word %0d received where %0d was due", rx_data[31:0], user_expected);
      user_errors++;
    end
    user_expected = rx_data[31:0] + 1;
    user_received++;
  end

  // Send user words until a count has gone out, then let them arrive
  task automatic send_user_words(input int count, output int missing);
    int unsigned first;
    int          received_before;
    logic [31:0] mode;
    first = user_sent;
    received_before = user_received;
    user_expected = user_sent;
    read_register(ADDR_MODE, mode);
    write_register(ADDR_MODE, mode | 32'h4);
    for (int cycle = 0; cycle < 100 * count && user_sent - first < count; cycle++)
      @(negedge clk_core);
    write_register(ADDR_MODE, mode & ~32'h4);
    repeat (64) @(negedge clk_core);
    missing = int'(user_sent - first) - (user_received - received_before);
    $display("logic_tb: %s: %0d user words sent, %0d received", case_name, user_sent - first,
             user_received - received_before);
  endtask

  // Cases

  task automatic case_registers();
    logic [31:0] value;
    case_begin("registers");

    // Reset values, unused addresses reading zero
    for (int address = 0; address < 32; address++) begin
      logic [31:0] expected;
      case (5'(address))
        ADDR_MODE:           expected = 32'h2;
        ADDR_DRIVE:          expected = 32'h2;
        ADDR_DELAY:          expected = 32'd64;
        ADDR_VREF:           expected = 32'd32;
        ADDR_CHECK_WORDS:    expected = 32'd64;
        ADDR_TRACK_INTERVAL: expected = 32'd256;
        default:             expected = 32'h0;
      endcase
      read_register(5'(address), value);
      check(value == expected, $sformatf("address %h reads %h after reset, not %h", address, value, expected));
    end
    check(dly_code == 7'b1100000, $sformatf("dly_code after reset %b", dly_code));
    check(vref_code == 6'd32 && drive_code == 2'd2 && div_rst_n,
          $sformatf("vref_code %0d, drive_code %0d, div_rst_n %b after reset", vref_code, drive_code, div_rst_n));

    // Write and read back, then restore; status and command read back unchanged
    for (int item = 0; item < 9; item++) begin
      logic [4:0]  address;
      logic [31:0] written;
      logic [31:0] expected;
      logic [31:0] restore;
      case (item)
        0, 1, 2, 3: begin address = ADDR_DRIVE;  written = 32'(item); expected = written; restore = 32'h2; end
        4: begin address = ADDR_CHECK_WORDS;    written = 32'h1234; expected = written; restore = 32'd64; end
        5: begin address = ADDR_TRACK_INTERVAL; written = 32'hBEEF; expected = written; restore = 32'd256; end
        6: begin address = ADDR_MODE;           written = 32'h1F;   expected = written; restore = 32'h2; end
        7: begin address = ADDR_STATUS;         written = 32'hFFFF; expected = 32'h0;   restore = 32'h0; end
        default: begin address = ADDR_CMD;      written = 32'h0;    expected = 32'h0;   restore = 32'h0; end
      endcase
      write_register(address, written);
      read_register(address, value);
      check(value == expected, $sformatf("address %h written %h reads %h", address, written, value));
      if (address == ADDR_DRIVE)
        check(drive_code == 2'(item), $sformatf("drive_code %0d after writing %0d", drive_code, item));
      if (address == ADDR_MODE)
        check(!div_rst_n, "div_rst_n high with the divider hold set");
      if (address != ADDR_STATUS && address != ADDR_CMD)
        write_register(address, restore);
    end
    repeat (2) @(negedge clk_core);
    check(div_rst_n, "div_rst_n stays low after the hold is cleared");

    // Code writes walk one step at a time
    begin
      bit finished;
      write_register(ADDR_DELAY, 32'd71);
      write_register(ADDR_VREF, 32'd27);
      wait_idle(1000, finished);
      read_register(ADDR_DELAY, value);
      check(finished && value == 32'd71 && index_of(dly_code) == 71, $sformatf("DELAY walked to %0d", value));
      read_register(ADDR_VREF, value);
      check(value == 32'd27 && vref_code == 6'd27, $sformatf("VREF walked to %0d", value));
      write_register(ADDR_DELAY, 32'd64);
      write_register(ADDR_VREF, 32'd32);
      wait_idle(1000, finished);
      check(finished && index_of(dly_code) == 64 && vref_code == 6'd32, "codes did not walk back");
    end
    check(step_errors == 0, $sformatf("%0d code jumps", step_errors));
    case_end();
  endtask

  // DBI encoder against vectors from the reference encoder
  logic         golden_rst_n = 1'b0;
  logic [127:0] golden_data = '0;
  logic [127:0] golden_dq;
  logic [15:0]  golden_dbi;
  logic [271:0] golden [0:255];

  dbi_enc golden_encoder (
    .clk      (clk_core),
    .rst_n    (golden_rst_n),
    .enable   (1'b1),
    .data     (golden_data),
    .dq_word  (golden_dq),
    .dbi_word (golden_dbi)
  );

  task automatic case_dbi_vectors();
    string path;
    string line;
    int    file;
    int    count;
    int    wrong;
    case_begin("dbi_vectors");

    // Read the vectors, skipping comment lines
    if (!$value$plusargs("dbi_golden=%s", path)) path = "tests/cases/dbi_golden.hex";
    count = 0;
    file = $fopen(path, "r");
    check(file != 0, $sformatf("cannot open %s", path));
    if (file != 0) begin
      while (count < 256 && $fgets(line, file) > 0)
        if (line.len() > 2 && line.substr(0, 1) != "//" && $sscanf(line, "%h", golden[count]) == 1)
          count++;
      $fclose(file);
    end
    check(count >= 64, $sformatf("%0d golden words read from %s", count, path));
    wrong = 0;
    @(negedge clk_core);
    golden_rst_n = 1'b1;
    for (int i = 0; i < count; i++) begin
      golden_data = golden[i][127:0];
      @(posedge clk_core);
      #1;
      if (golden_dq != golden[i][255:128] || golden_dbi != golden[i][271:256]) begin
        if (wrong < 3)
          $display("logic_tb: dbi_vectors: word %0d gives DBI %h, expected %h", i, golden_dbi, golden[i][271:256]);
        wrong++;
      end
      @(negedge clk_core);
    end
    $display("logic_tb: dbi_vectors: %0d words compared", count);
    check(wrong == 0, $sformatf("%0d of %0d golden words encoded differently", wrong, count));
    case_end();
  endtask

  task automatic case_typical();
    bit finished;
    case_begin("typical_eye");
    train(finished);
    check(finished, "training did not finish");
    check_trained("typical eye");
    check(train_cycles <= 20000, $sformatf("training took %0d cycles", train_cycles));
    check_centred("trained");
    check(train_vref >= 28 && train_vref <= 36, $sformatf("Vref code %0d far from mid-ladder", train_vref));
    check(step_errors == 0, $sformatf("%0d code jumps", step_errors));
    case_end();
  endtask

  task automatic case_prbs(input bit long_poly, input int words);
    logic [31:0] value;
    bit          finished;
    int          mismatches;
    case_begin(long_poly ? "prbs15_period" : "prbs7_period");
    write_register(ADDR_MODE, long_poly ? 32'h3 : 32'h2);
    write_register(ADDR_CHECK_WORDS, 32'(words));
    captured = 0;
    capturing = 1'b1;
    write_register(ADDR_CMD, 32'h8);
    wait_idle(words + 4000, finished);
    capturing = 1'b0;
    check(finished, "check did not finish");
    read_register(ADDR_ERRORS, value);
    check(value == 32'h0, $sformatf("%0d bit errors", value));
    read_register(ADDR_CHECK_BITS, value);
    check(value == 32'(128 * words), $sformatf("%0d bits checked, %0d expected", value, 128 * words));
    if (value == 32'(128 * words))
      prbs_bits += longint'(value);
    check_stream(long_poly, words, mismatches);
    $display("logic_tb: %s: %0d bits checked by the logic, %0d transmitted bits off the reference",
             case_name, value, mismatches);
    check(mismatches == 0, $sformatf("%0d transmitted bits differ from the reference sequence", mismatches));
    check(dbi_errors == 0, $sformatf("%0d UI break the DBI-AC rule", dbi_errors));
    write_register(ADDR_MODE, 32'h2);
    write_register(ADDR_CHECK_WORDS, 32'd64);
    case_end();
  endtask

  task automatic case_phases();
    logic [31:0] value;
    bit          finished;
    int          missing;
    case_begin("divider_phases");
    for (int phase = 0; phase < 16; phase++) begin
      write_register(ADDR_MODE, 32'hA);
      start_ui = 4'(phase);
      repeat (8) @(negedge clk_core);
      write_register(ADDR_MODE, 32'h2);
      repeat (8) @(negedge clk_core);
      write_register(ADDR_CMD, 32'h4);
      wait_idle(4000, finished);
      read_register(ADDR_FRAME, value);
      $display("logic_tb: divider_phases: start %0d UI, boundary at %0d UI, framed %0d", phase, value[3:0],
               value[8]);
      check(finished && value[8], $sformatf("no frame at start phase %0d", phase));
      send_user_words(64, missing);
      check(missing == 0, $sformatf("%0d user words lost at start phase %0d", missing, phase));
    end
    check(user_errors == 0, $sformatf("%0d user words out of order", user_errors));
    start_ui = '0;
    case_end();
  endtask

  task automatic case_drift();
    logic [31:0] value;
    logic [31:0] tracks_before;
    bit          finished;
    real         start_skew;
    int unsigned first_sent;
    int          received_before;
    int          errors_before;
    case_begin("drift_tracking");
    read_register(ADDR_TRACK_COUNT, tracks_before);
    write_register(ADDR_TRACK_INTERVAL, 32'(DRIFT_INTERVAL));
    first_sent = user_sent;
    received_before = user_received;
    errors_before = user_errors;
    user_expected = user_sent;
    write_register(ADDR_MODE, 32'h16);

    // Ramp the strobe delay while traffic and tracking run
    start_skew = skew_ps;
    for (int step = 1; step <= 1000; step++) begin
      #(DRIFT_US * 1.0e6 / 1000.0);
      skew_ps = start_skew + DRIFT_PS * real'(step) / 1000.0;
    end
    write_register(ADDR_MODE, 32'h2);
    wait_idle(TRAIN_WAIT_CYCLES, finished);
    repeat (64) @(negedge clk_core);
    $display("logic_tb: drift_tracking: %0d user words sent, %0d received", user_sent - first_sent,
             user_received - received_before);
    check(int'(user_sent - first_sent) == user_received - received_before,
          $sformatf("%0d user words lost", int'(user_sent - first_sent) - (user_received - received_before)));
    check(user_errors == errors_before, $sformatf("%0d user words out of order", user_errors - errors_before));
    check(user_sent - first_sent > 1000, $sformatf("only %0d user words sent", user_sent - first_sent));
    write_register(ADDR_CMD, 32'h2);
    wait_idle(TRAIN_WAIT_CYCLES, finished);
    read_register(ADDR_TRACK_COUNT, value);
    $display("logic_tb: drift_tracking: %0d tracking runs over %0.1f ps of drift", value - tracks_before, DRIFT_PS);
    check(value - tracks_before >= 10, $sformatf("only %0d tracking runs", value - tracks_before));
    read_register(ADDR_STATUS, value);
    check(!value[6] && value[1] && !value[2], $sformatf("status %h after drift", value));
    read_register(ADDR_DELAY, value);
    train_index = int'(value[6:0]);
    check_centred("tracked");
    write_register(ADDR_TRACK_INTERVAL, 32'd256);
    case_end();
  endtask

  task automatic case_jump();
    logic [31:0] value;
    bit          finished;
    int          start_index;
    case_begin("window_jump");
    read_register(ADDR_DELAY, value);
    start_index = int'(value[6:0]);
    skew_ps = skew_ps + JUMP_PS;
    write_register(ADDR_CMD, 32'h2);
    back_index = -1;
    wait_idle(TRAIN_WAIT_CYCLES + 4000, finished);
    check(finished, "tracking and retraining did not finish");
    read_register(ADDR_STATUS, value);
    check(value[6], $sformatf("no retrain-needed flag after a %0.0f ps jump (status %h)", JUMP_PS, value));
    check(back_index == start_index, $sformatf("tracking left the delay at %0d, not at its start %0d", back_index,
                                               start_index));
    read_result();
    check_trained("retraining after the jump");
    check_centred("retrained");
    case_end();
  endtask

  task automatic case_code_zero();
    logic [31:0] value;
    bit          finished;
    real         step_ps;
    int          start_index;
    case_begin("window_at_code_zero");

    // Move the window down until its low edge sits two codes above zero, and train there
    step_ps = model.centre_offset_ps(train_index + 1) - model.centre_offset_ps(train_index);
    skew_ps = skew_ps + real'(train_low - 2) * step_ps;
    train(finished);
    check_trained("training near code zero");
    $display("logic_tb: window_at_code_zero: run %0d to %0d at %0.1f ps of skew", train_low, train_high, skew_ps);

    // Push the low edge below code zero and track
    start_index = train_index;
    skew_ps = skew_ps + 4.0 * step_ps;
    write_register(ADDR_CMD, 32'h2);
    back_index = -1;
    wait_idle(TRAIN_WAIT_CYCLES + 4000, finished);
    check(finished, "tracking and retraining did not finish");
    read_register(ADDR_STATUS, value);
    check(value[6], $sformatf("no retrain-needed flag with the window at code zero (status %h)", value));
    check(back_index == start_index, $sformatf("tracking left the delay at %0d, not at its start %0d", back_index,
                                               start_index));
    read_result();
    check_trained("retraining with the window at code zero");
    check_centred("retrained");
    case_end();
  endtask

  task automatic case_closed();
    bit finished;
    case_begin("closed_eye");
    swing_scale = 0.0;
    train(finished);
    check(finished, "training did not stop");
    check(train_status[2] && train_status[3] && !train_status[1],
          $sformatf("closed eye ended with status %h, not time-out and closed-eye flags", train_status));
    check(train_cycles <= 20000, $sformatf("closed eye ran %0d cycles", train_cycles));
    closed_eye_flag = int'(train_status[3] && train_status[2]);
    swing_scale = 1.0;
    case_end();
  endtask

  task automatic case_tall();
    bit finished;
    case_begin("tall_eye");
    swing_scale = 2.0;
    train(finished);
    check_trained("tall eye");
    check(train_status[5] && !train_status[4],
          $sformatf("tall eye status %h, both-ends flag expected alone", train_status));
    check(train_vref >= 31 && train_vref <= 33, $sformatf("tall eye Vref code %0d", train_vref));
    swing_scale = 1.0;
    case_end();
  endtask

  task automatic case_shifted();
    bit finished;
    case_begin("shifted_eye");
    swing_scale = 0.7;
    shift_mv = 170.0;
    train(finished);
    check_trained("shifted eye");
    check(train_status[4] && !train_status[5],
          $sformatf("shifted eye status %h, one-end flag expected alone", train_status));
    check(train_vref > 36, $sformatf("shifted eye Vref code %0d not above mid-ladder", train_vref));
    swing_scale = 1.0;
    shift_mv = 0.0;
    case_end();
  endtask

  task automatic case_dbi_slip();
    bit finished;
    case_begin("dbi_lane_slip");
    dbi_slip_ui = 3'd2;
    train(finished);
    check(finished, "training did not stop");
    check(train_status[2] && !train_status[1],
          $sformatf("DBI lane 2 UI late ended with status %h, not a time-out", train_status));
    dbi_slip_ui = '0;
    case_end();
  endtask

  // Hold the divider during the delay sweep, so that a check never ends and its step times out
  task automatic case_clock_lost();
    bit finished;
    case_begin("receive_clock_lost");
    write_register(ADDR_CMD, 32'h1);
    #(5.0e6);
    write_register(ADDR_MODE, 32'hA);
    wait_idle(TRAIN_WAIT_CYCLES, finished);
    read_result();
    check(finished, "training did not stop");
    check(train_status[2] && train_status[3] && !train_status[1],
          $sformatf("training without a receive clock ended with status %h", train_status));
    check(train_cycles < 5000, $sformatf("the step time-out took until cycle %0d", train_cycles));
    write_register(ADDR_MODE, 32'h2);
    case_end();
  endtask

  task automatic case_skew_sweep();
    bit finished;
    case_begin("skew_sweep");
    for (int step = 0; step < 8; step++) begin
      skew_ps = 125.0 * real'(step) / 8.0;
      train(finished);
      $display("logic_tb: skew_sweep: %0.1f ps of skew, run %0s an end", skew_ps,
               train_status[8] ? "touches" : "clear of");
      check_trained($sformatf("skew %0.1f ps", skew_ps));
      check_centred($sformatf("skew %0.1f ps", skew_ps));
    end
    skew_ps = 0.0;
    case_end();
  endtask

  task automatic case_track_timeout();
    logic [31:0] edges;
    logic [31:0] tracks;
    logic [31:0] value;
    logic [15:0] last_busy;
    bit          started;
    bit          finished;
    int          start_index;
    int          start_vref;
    case_begin("tracking_timeout");

    // Train on a steady eye
    train(finished);
    check_trained("training before tracking");
    start_index = train_index;
    start_vref = train_vref;
    read_register(ADDR_DELAY_EDGES, edges);
    read_register(ADDR_TRACK_COUNT, tracks);

    // Track with the short limit, keeping the last status seen while busy
    write_register(ADDR_CMD, 32'h2);
    started = 1'b0;
    finished = 1'b0;
    last_busy = '0;
    for (int cycle = 0; cycle < 4 * SHORT_TRACK_LIMIT && !finished; cycle++) begin
      @(negedge clk_core);
      if (status[0]) begin
        if (!started)
          dut.sequencer.run_limit = 16'(SHORT_TRACK_LIMIT);
        started = 1'b1;
        last_busy = status;
      end else
        finished = started;
    end
    read_result();
    check(finished, $sformatf("tracking did not stop within %0d cycles", 4 * SHORT_TRACK_LIMIT));
    check(last_busy[9], $sformatf("the run that stopped was not tracking (status %h)", last_busy));

    // Check the flags, the cycle count and the codes left behind
    check(train_status[2] && train_status[6] && train_status[1] && !train_status[3] && !train_status[0],
          $sformatf("status %h after the time-out, not timeout, retrain-needed and trained", train_status));
    check(status == train_status, $sformatf("status port %h against the register's %h", status, train_status));
    check(train_cycles >= SHORT_TRACK_LIMIT && train_cycles <= SHORT_TRACK_LIMIT + 4 * 127 + 8,
          $sformatf("tracking ran %0d cycles against its limit of %0d", train_cycles, SHORT_TRACK_LIMIT));
    check(train_index == start_index && index_of(dly_code) == start_index,
          $sformatf("delay left at %0d (code %b), not at the start code %0d", train_index, dly_code, start_index));
    check(train_vref == start_vref && int'(vref_code) == start_vref && drive_code == 2'd2,
          $sformatf("Vref left at %0d and drive code %0d, not %0d and 2", train_vref, drive_code, start_vref));
    check(train_low == int'(edges[6:0]) && train_high == int'(edges[14:8]),
          $sformatf("delay edges moved to %0d and %0d", train_low, train_high));
    read_register(ADDR_TRACK_COUNT, value);
    check(value == tracks, $sformatf("%0d tracking runs counted as done", value - tracks));

    // Train again, then clear the flags
    train(finished);
    check(finished, "training after the time-out did not finish");
    check_trained("training after the time-out");
    check_centred("retrained");
    write_register(ADDR_CMD, 32'h10);
    read_register(ADDR_STATUS, value);
    check(value[1] && !value[2] && !value[6], $sformatf("status %h after the flags were cleared", value));
    case_end();
  endtask

  // Run the cases of the corner, or those named in +cases=
  string corner;
  string only = "";

  function automatic bit wanted(input string name);
    if (only == "") return 1'b1;
    for (int start = 0; start + name.len() <= only.len(); start++)
      if (only.substr(start, start + name.len() - 1) == name) return 1'b1;
    return 1'b0;
  endfunction

  initial begin
`ifdef FAST_CORNER
    corner = "ff";
`else
    corner = "tt";
`endif
    if ($value$plusargs("cases=%s", only))
      $display("logic_tb: only the cases %s", only);
    #20000;
    rst_core_n = 1'b1;
    #20000;

    // The ff build holds the skew sweep alone, which keeps its compile short
`ifdef FAST_CORNER
    if (wanted("skew_sweep")) case_skew_sweep();
`else
    begin
      if (wanted("registers")) case_registers();
      if (wanted("dbi_vectors")) case_dbi_vectors();
      if (wanted("typical_eye")) case_typical();
      if (wanted("prbs7_period")) case_prbs(1'b0, 127);
      if (wanted("prbs15_period")) case_prbs(1'b1, 2048);
      if (wanted("divider_phases")) case_phases();
      if (wanted("drift_tracking")) case_drift();
      if (wanted("window_jump")) case_jump();
      if (wanted("window_at_code_zero")) case_code_zero();
      if (wanted("tracking_timeout")) case_track_timeout();
      if (wanted("tall_eye")) case_tall();
      if (wanted("shifted_eye")) case_shifted();
      if (wanted("closed_eye")) case_closed();
      if (wanted("dbi_lane_slip")) case_dbi_slip();
      if (wanted("receive_clock_lost")) case_clock_lost();
    end
`endif

    case_begin("whole_run");
    check(model.assertion_failures == 0, $sformatf("%0d model assertions failed", model.assertion_failures));
    check(step_errors == 0, $sformatf("%0d code jumps over the run", step_errors));
    check(dbi_errors == 0, $sformatf("%0d UI break the DBI-AC rule over the run", dbi_errors));
    case_end();

    $display("logic_tb: corner %s, %0d failed checks in %0d cases, %0.1f us simulated", corner, failures,
             cases_failed, $realtime / 1.0e6);
    $display("failures = %0d", failures);
    $display("listed_misses = %0d", listed_misses);
    if (corner != "ff") begin
      $display("prbs_bits = %0d", prbs_bits);
      $display("closed_eye_flag = %0d", closed_eye_flag);
    end
    $display("logic_tb: end");
    $finish;
  end

  // Trace the sequencer's results with +trace
  bit trace = 1'b0;
  initial trace = $test$plusargs("trace");

  always @(posedge clk_core) if (trace && dut.sequencer.rx_done)
    $display("logic_tb: trace %0.3f us: state %0d op %0d delay %0d Vref %0d errors %0d bits %0d frame %0d",
             $realtime / 1.0e6, dut.sequencer.state, dut.sequencer.op, dut.sequencer.delay_index,
             dut.sequencer.vref_code, dut.rx_errors, dut.rx_bits, dut.rx_frame_ok);

  // Stop a run that hangs
  initial begin
    #(TIME_LIMIT_PS);
    $display("logic_tb: time limit reached in %s", case_name);
    $fatal(1, "logic_tb: time limit");
  end

endmodule
