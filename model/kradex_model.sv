// Kradex byte real-number model
`timescale 1ps/1fs

// The model computes in blocking real arithmetic with 64-bit UI counts, so these
// lint rules for synthesisable logic are off in this file.
/* verilator lint_off WIDTHEXPAND */
/* verilator lint_off WIDTHTRUNC */
/* verilator lint_off BLKSEQ */
/* verilator lint_off UNUSEDSIGNAL */
/* verilator lint_off UNUSEDPARAM */
/* verilator lint_off SYNCASYNCNET */
/* verilator lint_off ZERODLY */

module kradex_model (
  input  logic        clk_tx,
  input  logic [71:0] tx_word,
  input  logic [6:0]  dly_code,
  input  logic [5:0]  vref_code,
  input  logic [1:0]  drive_code,
  input  logic        div_rst_n,
  output logic        clk_rx,
  output logic [71:0] rx_word,
  input  real         skew_ps,
  input  real         swing_scale,
  input  real         shift_mv,
  input  logic [3:0]  start_ui,
  input  logic [2:0]  dbi_slip_ui
);

  `include "kradex_params.svh"

  localparam int LANES = 9;
  localparam int DBI_LANE = 8;
  localparam real UI_PS = 125.0;
  localparam real WORD_PS = 8.0 * UI_PS;
  localparam longint HISTORY_UI = 64;
  localparam longint MEMORY_UI = longint'(STEP_POINTS / 125 + 1);
  localparam longint WORD_RECORDS = 16;
  localparam real COMPOSITION_PS = 0.5;

  // Response tables: pad view for the trace, aperture view for the samplers
  localparam int RISE = 0;
  localparam int FALL = 1;
  localparam int XRISE = 2;
  localparam int XFALL = 3;
  localparam int QUICK_RISE = 4;
  localparam int QUICK_FALL = 5;
  localparam int KINDS = 6;
  localparam int PAD = 0;
  localparam int APERTURE = KINDS;

  // Die supply on a 4 ps grid
  localparam int SUPPLY_STEP_PS = 4;
  localparam longint SUPPLY_BINS = 4096;
  localparam int CURRENT_BINS = (RISE_CURRENT_POINTS + SUPPLY_STEP_PS - 1) / SUPPLY_STEP_PS;

  // Working copies of the parameter tables, because a constant array is expanded at every use
  real response [2*KINDS][STEP_POINTS];
  real current_bin [CURRENT_BINS];
  real delay_rise [128];
  real delay_fall [128];
  real vref_table [64];

  // Transmit history: bit and edge (+1 rising, -1 falling) of each lane a UI
  bit tx_bits [LANES][HISTORY_UI];
  byte tx_edges [LANES][HISTORY_UI];
  longint tx_words;
  real tx_start_ps;
  real last_clk_tx_ps;

  // Die VDDQ node
  real supply_inductor_a;
  real supply_decap_v;
  real supply_load_a [SUPPLY_BINS];
  real supply_die_v [SUPPLY_BINS];
  longint supply_done_bin;

  // Sampler decisions by strobe edge, input judged high or low
  localparam longint DECISION_SLOTS = 64;
  bit decision_high [LANES][DECISION_SLOTS];
  longint decision_edge [LANES][DECISION_SLOTS];

  // Receive framing
  longint word_first_edge;
  longint words_framed;
  int word_delay_index [WORD_RECORDS];
  real word_skew_ps [WORD_RECORDS];

  // A run-time loop bound keeps the word loops rolled, so that each body is compiled once
  int word_bits;
  int lane_count;

  // Bench access
  int assertion_failures;
  real min_overdrive_v;
  bit wave_on;
  int wave_lane;
  int wave_file;
  int bits_file;
  longint wave_first_ui;
  longint wave_done_ps;

  // Count and report a failed check, and carry on, so that the bench can print its figures
  function automatic void check(input bit condition, input string message);
    if (!condition) begin
      assertion_failures = assertion_failures + 1;
      $display("kradex_model: error at %0t: %s", $realtime, message);
    end
  endfunction

  function automatic real launch_ps(input longint ui);
    return tx_start_ps + real'(ui) * UI_PS;
  endfunction

  // Die VDDQ at a time already integrated
  function automatic real die_vddq_v(input real t_ps);
    longint bin;
    if (t_ps < 0.0) return VDDQ_V;
    bin = longint'($rtoi(t_ps)) / SUPPLY_STEP_PS;
    if (bin > supply_done_bin) bin = supply_done_bin;
    if (bin <= supply_done_bin - SUPPLY_BINS) bin = supply_done_bin - SUPPLY_BINS + 1;
    if (bin < 0) return VDDQ_V;
    return supply_die_v[bin & (SUPPLY_BINS - 1)];
  endfunction

  // Far-end pad: the settled level before the memory, then every edge inside it
  //   v(t) = v_settled + sum_k s_edge(k)(t - t_k) * vddq_die / vddq + sum_neighbours x_edge(t - t_k)
  // An edge one UI after an edge of the other sign has its own response, because the driver
  // takes it from a pad that has not settled.
  function automatic real far_end_v(input int lane, input real t_ps, input int view);
    longint last_ui;
    longint first_ui;
    int slot;
    int i;
    int neighbour;
    int kind;
    real tau;
    real f;
    real victim;
    real crosstalk;
    real v;
    if (tx_words == 0) return V_LOW_V;
    last_ui = longint'($floor((t_ps - tx_start_ps) / UI_PS));
    if (last_ui >= 8 * tx_words) last_ui = 8 * tx_words - 1;
    first_ui = last_ui - MEMORY_UI + 1;
    if (first_ui < 0) first_ui = 0;
    victim = (first_ui > 0 && tx_bits[lane][(first_ui - 1) & (HISTORY_UI - 1)]) ? V_HIGH_V : V_LOW_V;
    crosstalk = 0.0;
    for (longint ui = first_ui; ui <= last_ui; ui++) begin
      tau = t_ps - launch_ps(ui);
      if (tau <= 0.0) continue;
      slot = int'(ui & (HISTORY_UI - 1));
      i = (tau >= real'(STEP_POINTS - 1)) ? STEP_POINTS - 2 : $rtoi(tau);
      f = (tau >= real'(STEP_POINTS - 1)) ? 1.0 : tau - real'(i);
      if (tx_edges[lane][slot] != 0) begin
        kind = tx_edges[lane][slot] > 0 ? RISE : FALL;
        if (ui > 0 && tx_edges[lane][(ui - 1) & (HISTORY_UI - 1)] != 0) kind = kind + QUICK_RISE;
        victim += response[view+kind][i] + f * (response[view+kind][i+1] - response[view+kind][i]);
      end
      for (neighbour = lane - 1; neighbour <= lane + 1; neighbour += 2) begin
        if (neighbour < 0 || neighbour >= LANES) continue;
        if (tx_edges[neighbour][slot] > 0)
          crosstalk += response[view+XRISE][i] + f * (response[view+XRISE][i+1] - response[view+XRISE][i]);
        else if (tx_edges[neighbour][slot] < 0)
          crosstalk += response[view+XFALL][i] + f * (response[view+XFALL][i+1] - response[view+XFALL][i]);
      end
    end

    // Scale the swing by the die supply that drove it
    victim = V_LOW_V + (victim - V_LOW_V) * die_vddq_v(t_ps - FAR_DELAY_PS) / VDDQ_V;
    v = victim + crosstalk;

    // Apply the bench knobs about mid-swing
    return 0.5 * VDDQ_V + swing_scale * (v - 0.5 * VDDQ_V) + 1.0e-3 * shift_mv;
  endfunction

  // Hash-based draws, so that every strobe edge keeps its draw whatever the order of evaluation
  function automatic longint unsigned mix(input longint unsigned x);
    longint unsigned z;
    z = x + 64'h9E3779B97F4A7C15;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    return z ^ (z >> 31);
  endfunction

  function automatic real uniform(input longint unsigned key);
    return (real'(mix(key) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian(input longint unsigned key);
    return $sqrt(-2.0 * $ln(uniform(2 * key))) * $cos(6.283185307179586 * uniform(2 * key + 1));
  endfunction

  // Strobe path: index from its Gray code
  function automatic int delay_index(input logic [6:0] code);
    logic [6:0] index;
    index[6] = code[6];
    for (int position = 5; position >= 0; position--)
      index[position] = index[position + 1] ^ code[position];
    return int'(index);
  endfunction

  // Even strobe edges rise and clock S0 through clk, odd edges clock S1 through clkb
  function automatic real delayed_edge_ps(input longint strobe, input int index, input real skew);
    return launch_ps(strobe) + STROBE_FAR_PS + (strobe[0] ? delay_fall[index] : delay_rise[index]) + skew;
  endfunction

  function automatic int record_of(input longint strobe);
    if (strobe < word_first_edge) return 0;
    return int'(((strobe - word_first_edge) >>> 3) & (WORD_RECORDS - 1));
  endfunction

  function automatic real sample_ps(input longint strobe);
    int record;
    record = record_of(strobe);
    return delayed_edge_ps(strobe, word_delay_index[record], word_skew_ps[record]) + SAMPLER_DELAY_PS
           + RANDOM_JITTER_PS * gaussian(longint'(JITTER_SEED) ^ strobe);
  endfunction

  // Sampler: pad seen over its aperture against Vref, offset and the hysteresis of its own last
  // decision two strobe edges back, at random inside its resolution. Decisions are kept, so that
  // a strobe edge read twice (DBI lane slip) gives one answer.
  function automatic bit decide(input int lane, input longint strobe);
    int slot;
    int previous;
    real threshold;
    real overdrive;
    real size;
    bit high;
    slot = int'(strobe & (DECISION_SLOTS - 1));
    if (decision_edge[lane][slot] == strobe) return decision_high[lane][slot] ^ (SAMPLER_POLARITY < 0.0);
    previous = int'((strobe - 2) & (DECISION_SLOTS - 1));
    threshold = vref_table[vref_code] + 1.0e-3 * SAMPLER_OFFSET_MV;
    if (decision_edge[lane][previous] == strobe - 2)
      threshold = threshold + 1.0e-3 * SAMPLER_HYSTERESIS_MV * (decision_high[lane][previous] ? -1.0 : 1.0);
    overdrive = far_end_v(lane, sample_ps(strobe), APERTURE) - threshold;
    size = overdrive < 0.0 ? -overdrive : overdrive;
    if (size < min_overdrive_v) min_overdrive_v = size;
    if (size < 1.0e-3 * SAMPLER_RESOLUTION_MV)
      high = uniform(longint'(RESOLVE_SEED) ^ (strobe * LANES + lane)) < 0.5;
    else
      high = overdrive > 0.0;
    decision_edge[lane][slot] = strobe;
    decision_high[lane][slot] = high;
    return high ^ (SAMPLER_POLARITY < 0.0);
  endfunction

  // Die VDDQ: 40 pH and 30 mohm from the bump, damped decoupling at the die node
  //   L di/dt = VDDQ - R i - v_die,  v_die = v_c + R_d (i - i_load),  C dv_c/dt = i - i_load
  task automatic integrate_supply(input longint until_bin);
    real dt;
    real load_a;
    real decap_a;
    real die_v;
    longint slot;
    dt = 1.0e-12 * SUPPLY_STEP_PS;
    while (supply_done_bin < until_bin) begin
      supply_done_bin = supply_done_bin + 1;
      slot = supply_done_bin & (SUPPLY_BINS - 1);
      load_a = supply_load_a[slot];
      supply_load_a[slot] = 0.0;
      decap_a = supply_inductor_a - load_a;
      die_v = supply_decap_v + PDN_DAMP_OHM * decap_a;
      supply_decap_v = supply_decap_v + decap_a * dt / PDN_DECAP_F;
      supply_inductor_a = supply_inductor_a + (VDDQ_V - PDN_BUMP_OHM * supply_inductor_a - die_v) * dt / PDN_BUMP_H;
      supply_die_v[slot] = die_v;
    end
  endtask

  // Add the supply current of rising edges launched in one UI
  task automatic add_supply_edges(input longint ui, input int edges);
    longint first_bin;
    if (edges == 0) return;
    first_bin = longint'($floor((launch_ps(ui) + RISE_CURRENT_START_PS) / SUPPLY_STEP_PS + 0.5));
    for (int j = 0; j < CURRENT_BINS; j++)
      if (first_bin + j > supply_done_bin)
        supply_load_a[(first_bin + j) & (SUPPLY_BINS - 1)] += real'(edges) * current_bin[j];
  endtask

  // Load and check the parameter tables
  initial begin
    int count;
    real sum;
    real weight;
    assertion_failures = 0;
    min_overdrive_v = 1.0;
    word_bits = 8 * LANES;
    lane_count = LANES;
    if (!(VDDQ_V > 0.5 && VDDQ_V < 1.0)) $fatal(1, "kradex_model: VDDQ_V %f is not a supply", VDDQ_V);
    if (STEP_POINTS < 4 * 125) $fatal(1, "kradex_model: step tables shorter than 4 UI");
    if (!(STEP_RISE_V[STEP_POINTS-1] > 0.8 * (V_HIGH_V - V_LOW_V)))
      $fatal(1, "kradex_model: the rising step does not settle high");
    if (!(STEP_FALL_V[STEP_POINTS-1] < -0.8 * (V_HIGH_V - V_LOW_V)))
      $fatal(1, "kradex_model: the falling step does not settle low");
    if (!(QUICK_RISE_V[STEP_POINTS-1] > 0.8 * (V_HIGH_V - V_LOW_V)
          && QUICK_FALL_V[STEP_POINTS-1] < -0.8 * (V_HIGH_V - V_LOW_V)))
      $fatal(1, "kradex_model: the steps one UI after an edge do not settle");
    if (!(PDN_BUMP_H > 0.0 && PDN_DECAP_F > 0.0 && PDN_DAMP_OHM > 0.0 && PDN_BUMP_OHM > 0.0))
      $fatal(1, "kradex_model: supply network values missing");
    if (!(SAMPLER_RESOLUTION_MV >= 0.0 && SAMPLER_APERTURE_PS >= 0.0 && SAMPLER_APERTURE_PS < 60.0
          && SAMPLER_HYSTERESIS_MV >= 0.0 && SAMPLER_HYSTERESIS_MV < 50.0))
      $fatal(1, "kradex_model: sampler figures missing");
    if (SAMPLER_POLARITY != 1.0 && SAMPLER_POLARITY != -1.0)
      $fatal(1, "kradex_model: sampler polarity %f is neither +1 nor -1", SAMPLER_POLARITY);

    for (int i = 0; i < STEP_POINTS; i++) begin
      response[PAD+RISE][i] = STEP_RISE_V[i];
      response[PAD+FALL][i] = STEP_FALL_V[i];
      response[PAD+XRISE][i] = XTALK_RISE_V[i];
      response[PAD+XFALL][i] = XTALK_FALL_V[i];
      response[PAD+QUICK_RISE][i] = QUICK_RISE_V[i];
      response[PAD+QUICK_FALL][i] = QUICK_FALL_V[i];
    end

    // Average each response over the sampler aperture, centred on the sampling instant
    for (int kind = 0; kind < KINDS; kind++)
      for (int i = 0; i < STEP_POINTS; i++) begin
        sum = 0.0;
        weight = 0.0;
        for (int k = -$rtoi(SAMPLER_APERTURE_PS / 2.0); k <= $rtoi(SAMPLER_APERTURE_PS / 2.0); k++) begin
          if (i + k < 0) weight += 1.0;
          else if (i + k >= STEP_POINTS) begin
            sum += response[PAD+kind][STEP_POINTS-1];
            weight += 1.0;
          end else begin
            sum += response[PAD+kind][i+k];
            weight += 1.0;
          end
        end
        response[APERTURE+kind][i] = sum / weight;
      end

    for (int j = 0; j < CURRENT_BINS; j++) begin
      sum = 0.0;
      count = 0;
      for (int k = SUPPLY_STEP_PS * j; k < SUPPLY_STEP_PS * (j + 1) && k < RISE_CURRENT_POINTS; k++) begin
        sum += RISE_CURRENT_A[k];
        count++;
      end
      current_bin[j] = sum / real'(SUPPLY_STEP_PS);
    end

    delay_rise = DELAY_RISE_PS;
    delay_fall = DELAY_FALL_PS;
    vref_table = VREF_V;
    // The delay tables are composed from taps and fine steps, which holds each step to about
    // half a picosecond, so a smaller dip is reported and a larger one fails.
    for (int i = 1; i < 128; i++) begin
      check(delay_rise[i] > delay_rise[i-1] - COMPOSITION_PS,
            $sformatf("rising strobe delay falls by %0.2f ps at index %0d", delay_rise[i-1] - delay_rise[i], i));
      check(delay_fall[i] > delay_fall[i-1] - COMPOSITION_PS,
            $sformatf("falling strobe delay falls by %0.2f ps at index %0d", delay_fall[i-1] - delay_fall[i], i));
      if (delay_rise[i] <= delay_rise[i-1] || delay_fall[i] <= delay_fall[i-1])
        $display("kradex_model: strobe delay step at index %0d is %0.2f ps rising, %0.2f ps falling", i,
                 delay_rise[i] - delay_rise[i-1], delay_fall[i] - delay_fall[i-1]);
    end
    for (int i = 1; i < 64; i++)
      check(vref_table[i] > vref_table[i-1], $sformatf("Vref table not monotonic at code %0d", i));
  end

  // Transmit side
  initial begin
    tx_words = 0;
    tx_start_ps = 0.0;
    last_clk_tx_ps = -1.0;
    supply_inductor_a = 0.0;
    supply_decap_v = VDDQ_V;
    supply_done_bin = -1;
    for (longint i = 0; i < SUPPLY_BINS; i++) begin
      supply_load_a[i] = 0.0;
      supply_die_v[i] = VDDQ_V;
    end
    for (int lane = 0; lane < LANES; lane++) begin
      for (longint i = 0; i < HISTORY_UI; i++) begin
        tx_bits[lane][i] = 1'b0;
        tx_edges[lane][i] = 0;
      end
      for (longint i = 0; i < DECISION_SLOTS; i++) begin
        decision_high[lane][i] = 1'b0;
        decision_edge[lane][i] = -1;
      end
    end
    wave_on = 1'b0;
    wave_lane = 3;
    wave_file = 0;
    bits_file = 0;
    wave_done_ps = 0;
  end

  // Take the word launched on the previous clk_tx edge
  always @(posedge clk_tx) begin : transmit
    longint ui;
    int lane;
    int edges [8];
    bit now_bit;
    bit old_bit;
    real now_ps;
    now_ps = $realtime;
    if (tx_words == 0) begin
      tx_start_ps = now_ps + TX_LATENCY_PS;
      supply_done_bin = longint'($rtoi(now_ps)) / SUPPLY_STEP_PS;
    end else begin
      check(now_ps - last_clk_tx_ps > WORD_PS - 1.0 && now_ps - last_clk_tx_ps < WORD_PS + 1.0,
            $sformatf("clk_tx period %0.1f ps is not 1 ns", now_ps - last_clk_tx_ps));
    end
    last_clk_tx_ps = now_ps;
    if (div_rst_n === 1'b1) check(!$isunknown(tx_word), "tx_word holds unknown bits after reset");

    // Record bits and edges, counting rising edges for the supply (the strobe adds one a UI)
    for (int i = 0; i < 8; i++) edges[i] = 1;
    for (int n = 0; n < word_bits; n++) begin
      lane = n / 8;
      ui = 8 * tx_words + (n & 7);
      now_bit = (tx_word[n] === 1'b1);
      old_bit = (ui == 0) ? 1'b0 : tx_bits[lane][(ui - 1) & (HISTORY_UI - 1)];
      tx_bits[lane][ui & (HISTORY_UI - 1)] = now_bit;
      tx_edges[lane][ui & (HISTORY_UI - 1)] = (now_bit && !old_bit) ? 8'sd1 : (!now_bit && old_bit) ? -8'sd1 : 8'sd0;
      if (now_bit && !old_bit) edges[n & 7]++;
    end
    for (int i = 0; i < 8; i++) add_supply_edges(8 * tx_words + i, edges[i]);
    tx_words = tx_words + 1;
    integrate_supply(longint'($floor((launch_ps(8 * (tx_words - 1)) + RISE_CURRENT_START_PS) / SUPPLY_STEP_PS)) - 1);

    if (wave_on) write_wave();
  end

  // Far-end trace and bits for the lane comparison
  task automatic write_wave();
    longint until_ps;
    longint ui;
    string path;
    if (wave_file == 0) begin
      if (!$value$plusargs("model_wave=%s", path)) path = "model_wave.txt";
      wave_file = $fopen(path, "w");
      if (!$value$plusargs("model_bits=%s", path)) path = "model_bits.txt";
      bits_file = $fopen(path, "w");
      if (wave_file == 0 || bits_file == 0) $fatal(1, "kradex_model: cannot open the trace files");
      wave_first_ui = 8 * (tx_words - 1);
      wave_done_ps = longint'($ceil(launch_ps(wave_first_ui)));
      $fdisplay(wave_file, "# far-end pad of lane %0d, t in ps from the launch of the first UI", wave_lane);
      $fdisplay(bits_file, "# ui, then lanes 0 to 8");
    end
    for (int i = 0; i < 8; i++) begin
      ui = 8 * (tx_words - 1) + i;
      $fwrite(bits_file, "%0d", ui - wave_first_ui);
      for (int lane = 0; lane < lane_count; lane++) $fwrite(bits_file, " %0d", tx_bits[lane][ui & (HISTORY_UI - 1)]);
      $fwrite(bits_file, "\n");
    end

    // The far end is known up to the first edge of the word just taken
    until_ps = longint'($floor(launch_ps(8 * (tx_words - 1))));
    while (wave_done_ps < until_ps) begin
      $fdisplay(wave_file, "%.3f %.6f", real'(wave_done_ps) - launch_ps(wave_first_ui),
                far_end_v(wave_lane, real'(wave_done_ps), PAD));
      wave_done_ps = wave_done_ps + 1;
    end
  endtask

  task automatic stop_wave();
    if (wave_file != 0) $fclose(wave_file);
    if (bits_file != 0) $fclose(bits_file);
    wave_file = 0;
    bits_file = 0;
    wave_on = 1'b0;
  endtask

  // Input codes and knobs
  always @(dly_code or vref_code or drive_code or div_rst_n) begin
    if (div_rst_n === 1'b1) begin
      check(!$isunknown(dly_code), "dly_code unknown after reset");
      check(!$isunknown(vref_code), "vref_code unknown after reset");
      check(!$isunknown(drive_code), "drive_code unknown after reset");
    end
  end

  always @(skew_ps or swing_scale or shift_mv or start_ui or dbi_slip_ui) begin
    check(skew_ps > -4.0 * UI_PS && skew_ps < 4.0 * UI_PS, $sformatf("skew_ps %f out of range", skew_ps));
    check(swing_scale >= 0.0 && swing_scale <= 4.0, $sformatf("swing_scale %f out of range", swing_scale));
    check(shift_mv > -500.0 && shift_mv < 500.0, $sformatf("shift_mv %f out of range", shift_mv));
    check(!$isunknown(start_ui) && !$isunknown(dbi_slip_ui), "start_ui or dbi_slip_ui unknown");
  end

  // Only the characterised drive code has driver tables
  bit drive_code_warned;
  initial drive_code_warned = 1'b0;
  always @(drive_code or div_rst_n) begin
    if (div_rst_n === 1'b1 && !$isunknown(drive_code) && int'(drive_code) != DRIVE_CODE && !drive_code_warned) begin
      $warning("kradex_model: drive code %0d is modelled with the tables of drive code %0d", drive_code,
               DRIVE_CODE);
      drive_code_warned = 1'b1;
    end
  end

  // Signed time from the sampling instant at an index to the nearest eye centre, both edges averaged
  function automatic real centre_offset_ps(input int index);
    real offset;
    offset = STROBE_FAR_PS + 0.5 * (delay_rise[index] + delay_fall[index]) + skew_ps + SAMPLER_DELAY_PS
             - EYE_CENTRE_PS;
    return offset - UI_PS * $floor(offset / UI_PS + 0.5);
  endfunction

  // Byte divider: words of eight strobe edges from the release, delivered on clk_rx fall
  initial begin
    clk_rx = 1'b0;
    rx_word = '0;
    words_framed = 0;
    word_first_edge = 0;
    for (longint i = 0; i < WORD_RECORDS; i++) begin
      word_delay_index[i] = 0;
      word_skew_ps[i] = 0.0;
    end
  end

  always begin : divider
    longint strobe;
    int index;
    real t;
    logic [71:0] word;
    wait (div_rst_n === 1'b1 && tx_words > 0);

    // Start on the first rising delayed strobe edge after the release, past the two-edge synchroniser
    index = delay_index(dly_code);
    strobe = longint'($ceil(($realtime - tx_start_ps - STROBE_FAR_PS - delay_rise[index] - skew_ps) / UI_PS));
    if (strobe < 0) strobe = 0;
    if (strobe[0]) strobe = strobe + 1;
    word_first_edge = strobe + 4 + longint'(start_ui);
    words_framed = 0;

    while (div_rst_n === 1'b1) begin
      index = delay_index(dly_code);
      word_delay_index[words_framed & (WORD_RECORDS - 1)] = index;
      word_skew_ps[words_framed & (WORD_RECORDS - 1)] = skew_ps;
      strobe = word_first_edge + 8 * words_framed;

      t = delayed_edge_ps(strobe, index, skew_ps) + DIVIDER_DELAY_PS;
      if (t > $realtime) #(t - $realtime);
      clk_rx = 1'b1;

      t = delayed_edge_ps(strobe + 4, index, skew_ps) + DIVIDER_DELAY_PS;
      if (t > $realtime) #(t - $realtime);
      clk_rx = 1'b0;

      // Deliver the word that ended before this one began
      if (words_framed > 0) begin
        for (int n = 0; n < word_bits; n++)
          word[n] = decide(n / 8, strobe - 8 + (n & 7) - (n / 8 == DBI_LANE ? longint'(dbi_slip_ui) : 0));
        rx_word = word;
      end
      words_framed = words_framed + 1;
    end
    clk_rx = 1'b0;
  end

endmodule

/* verilator lint_on WIDTHEXPAND */
/* verilator lint_on WIDTHTRUNC */
/* verilator lint_on BLKSEQ */
/* verilator lint_on UNUSEDSIGNAL */
/* verilator lint_on UNUSEDPARAM */
/* verilator lint_on SYNCASYNCNET */
/* verilator lint_on ZERODLY */
