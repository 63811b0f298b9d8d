# Kradex

Kradex is one data byte of an 8 Gb/s per pin, HBM-style parallel interface between two chiplets on a silicon interposer. A byte has eight DQ lines, one DBI line and a differential strobe forwarded with the data. Each line is serialised 8:1 by a multiphase-clocked CMOS mux tree and driven through an unterminated push-pull driver over 3 mm of interposer. The receiving die delays the strobe to the centre of the eye and samples each line with two StrongARM samplers, one on each strobe edge, against a shared Vref ladder. The design is on the ASAP7 predictive models at 0.7 V ±5% and 0 to 105 °C, in ngspice 45.

```
 TX die                                              interposer 3 mm        RX die
 word 8b@1G -> 180° retiming rank -> 8 phase flops (1 GHz, 45° apart)
   -> 4x mux2 (1 GHz) -> 2x mux2 (2 GHz) -> mux2 (4 GHz 90°) -> predriver -> 6-segment driver
   -> pad ===== RLGC, aggressor-victim-aggressor ===== pad -> 2x StrongARM against Vref
   -> 19 flops on the byte divider (2 GHz, 1 GHz) -> 8b word on ck1b
 strobe: constant-input mux2 (4 GHz 90°) -> 2 matched drivers == pair == strobe receiver
   -> delay line (16 taps, 8 fine loads) -> 2 strobe buffers -> samplers and byte divider
 VDDQ: 40 pH + 30 mOhm -> die node, 200 pF as eight damped units      Vref: 64-tap ladder, 3 pF
```

The serialiser follows the multiphase-clocked tree of the reference design (Wang, "A 10 Gb/s OC-192 transmitter in 0.35 µm SiGe BiCMOS process", master's thesis, National Chiao-Tung University, 2004, section 3.2). Every 2:1 stage takes two inputs staggered by half their bit and selects in the middle of each input's stable window, so the final stage on the 4 GHz clock sets every output edge and no realigning latch is needed.

The control logic (`kradex_ctrl`) sits beside the analog byte on each die. It sends and checks PRBS7 or PRBS15 with DBI-AC coding, and trains the receiver from reset in about 35 µs: a sweep of the strobe delay index, a sweep of the Vref code at the new centre, framing on a marker word and a verify. A tracking mode then re-centres the strobe during traffic.

## Results

Every figure below is from the schematic (hand-written SPICE with estimated wire loads) in ngspice, or from the real-number model where the table says so. No analog layout exists, and the logic is placed and routed by the OpenROAD flow. Each bench was run on its own with `signoff sim signoff/kradex.toml BENCH --corner C` on the sources of this commit, and the table names the bench. The whole sign-off run repeats all of them.

### Link after training

The model bench builds the logic and the model in Verilator, with parameters from short block decks at the corner, and trains the link from reset. The lane bench then runs one DQ on transistors with the trained delay index and Vref code. It carries the victim's DBI-encoded PRBS7 from the logic's encoder, with both neighbours switching and the other lines' VDDQ currents on the die node. 128 bits are compared after 32 bits of settling, so a run shows no low error rate. The timing margin at 1e-12 is an estimate from the model's statistical eye, which assumes 1 ps rms random jitter, 10 mV peak-to-peak of receive supply noise and a drift of 5 °C and 10 mV between re-centrings.

| figure | source | tt | ss | ff | limit |
|---|---|---|---|---|---|
| training time (µs) | model | 34.38 | 34.52 | 34.24 | ≤ 40 |
| trained delay index, Vref code | model | 38, 32 | 14, 30 | 64, 32 | |
| timing margin at 1e-12 (UI) | model | 0.736 | 0.416 | 0.798 | ≥ 0.3 (goal) |
| PRBS7 errors in 128 bits on the trained codes | lane | 0 | 0 | 0 | 0 |
| far-end eye height (mV) | lane | 526 | 323 | 659 | ≥ 300 at ss |
| far-end eye width (UI) | lane | 0.93 | 0.73 | 0.98 | ≥ 0.6 at ss |
| model against lane, eye height (%) | lane | 5.3 | 4.1 | 0.5 | ≤ 20 |
| model against lane, eye width (%) | lane | 4.2 | 12.3 | 1.6 | ≤ 20 |
| worst word-average Vref offset over the compared bits (mV) | lane | 0.09 | 0.38 | 0.05 | ≤ 1 |
| energy (pJ/bit) | lane | 0.172 | 0.143 | 0.192 | ≤ 0.6 at tt |

Training sweeps the delay index at Vref code 32, then Vref at the new centre, then frames on the marker word and verifies with the lockstep PRBS compare. At ss the passing delay run is 2 to 27 and the Vref run 10 to 49. The lane and model figures come from `signoff sim signoff/kradex.toml lane --corner C`, whose lane bench trains on the model first, on the sources of this commit.

`make budget CORNER=ss` prints the timing budget from a model run. At ss, delay index 14, it sums to 79.2 ps (0.634 UI): strobe both-edge mismatch 17.3 ps, ISI 16.5 ps, random jitter at 1e-12 14.1 ps, drift between re-centrings 9.2 ps, crosstalk 8.8 ps, supply-noise jitter 4.1 ps, and allowances for duty, mux mismatch, skew and supply. That leaves 0.37 UI, against 0.66 UI at tt and 0.73 UI at ff. The mismatch term is pessimistic, because the model's strobe deck measures each delay code on a lone pulse, while the dly sweep on a strobe that toggles every UI sees a rise-to-fall difference of about 5 ps at ss (see the design failure notes).

Energy at tt splits into 84 fJ/bit for the victim's driver, 16 fJ/bit for the transmit clock buffers, 4.0 fJ/bit for the predriver, 1.6 fJ/bit for the serialiser and 7.1 fJ/bit for the receive slice, plus one ninth of the strobe path (425 fJ/bit of strobe drivers, 68 fJ/bit of strobe receiver, delay line, buffers and divider, 22 fJ/bit of strobe muxes and predrivers, 17 fJ/bit of Vref ladder).

The plots in `doc/plots` show the channel's loss and crosstalk, the far-end eyes at tt and ss from the lane runs above (with the trained Vref and sampling instants marked), the training trace at tt (the model part of the tt lane run), and the bathtubs at 1e-12 at tt, ss and ff with a Vref scan at ss, computed by the model's statistical eye from the same runs. `make plots` redraws them from the run folders under `build/`.

### Doubled wire loads

Every estimated wire load (the 0.15 fF on each local net and the stated clock, strobe and pad routes) is doubled with wscale = 2, which stands in for the layout of the analog blocks. The table gives each margin at wscale 1 and 2. The lane and model columns come from the same `signoff sim ... lane --corner C` runs as the table above, which run both factors. The sampler and pdn columns at wscale 2 and the dly columns at tt and ff come from `make wire2`, the dly column at ss from `signoff sim signoff/kradex.toml dly --corner ss`, which runs both factors, and those at wscale 1 from the block runs of the next table. CI runs the printed rows at ss only.

| figure | source | tt ×1 | tt ×2 | ss ×1 | ss ×2 | ff ×1 | ff ×2 |
|---|---|---|---|---|---|---|---|
| far-end eye height (mV) | lane | 526 | 552 | 323 | 246 | 659 | 665 |
| far-end eye width (UI) | lane | 0.93 | 0.90 | 0.73 | 0.58 | 0.98 | 0.97 |
| eye width at the trained Vref (UI) | lane | 0.94 | 0.91 | 0.73 | 0.58 | 0.98 | 0.97 |
| PRBS7 errors in 128 bits | lane | 0 | 0 | 0 | 0 | 0 | 0 |
| timing margin at 1e-12 (UI) | model | 0.736 | 0.642 | 0.416 | 0 | 0.798 | 0.788 |
| trained delay index, Vref code | model | 38, 32 | 65, 32 | 14, 30 | 33, 30 | 64, 32 | 45, 32 |
| sampler resolution, 20 mV overdrive (ps) | sampler | 15.0 | 16.3 | 20.1 | 22.5 | 13.2 | 13.5 |
| delay range (ps) | dly | 277 | 351 | 384 | 510 | 216 | 259 |
| largest delay step (ps) | dly | 2.54 | 3.14 | 3.49 | 4.61 | 1.99 | 2.35 |
| VDDQ bounce, DBI on / off (mV p-p) | pdn | 24.6 / 38.3 | 24.6 / 39.3 | 17.5 / 27.9 | 17.2 / 27.3 | 31.4 / 46.2 | 31.7 / 48.1 |
| energy (pJ/bit) | lane | 0.172 | 0.189 | 0.143 | 0.161 | 0.192 | 0.210 |

Only ss suffers. There the doubled loads on the transmit side slow the serialiser, predriver and pad edges, so the far-end eye closes to 246 mV and 0.58 UI, below the specification's 300 mV and 0.6 UI (stretch rows eye_height_wire2 and eye_width_wire2), although the lane still carries 128 bits without error on the trained codes. The model's timing margin there is 0 UI, because the model's strobe table, measured on lone pulses, puts the falling insertion delay 55 ps short of the rising one. The model also misses the slower transmit edges and sees an eye 37% taller and 36% wider than the lane. All three stay open in `signoff/pending`. The largest delay step at ss is 4.61 ps with the fine loads split over two nodes. The other block benches at wscale 2 (`make wire2`) meet every row at every corner, except the driver's pull-up dead time at ss, which is 10.06 ps against the project's own 3 to 10 ps, and the driver impedance, which binds at tt alone.

### Logic

The logic (`rtl/`, top `kradex_ctrl`) holds the PRBS7 and PRBS15 generator and checker, the DBI-AC encoder and decoder, the 16:8 and 8:16 gearboxes at 1 GHz, the register file and the training sequencer. Verilator (`-Wall`) and Yosys (`read_slang`, `synth`) read it without a warning (`make lint`).

| bench | figure | result | limit |
|---|---|---|---|
| logic | failed checks, every case | 0 | 0 |
| logic | PRBS bits compared | 278,400 | ≥ 32,767 |
| logic | closed eye gives its flag | 1 | 1 |
| reset | outputs unknown after reset, of 266 checked | 0 | 0 |

The logic bench closes the logic around the model with the committed tt and ff parameter includes. Its cases are whole PRBS7 and PRBS15 periods through gearbox and DBI, the registers, training on a typical eye, a closed eye, an eye taller than the ladder and a shifted eye, strobe insertion delay stepped across one UI on the ff table, user words from all 16 start phases of the divider, the DBI lane 2 UI late, a strobe drift of −52 ps over 200 µs during traffic, and tracking with the window moved by 40 ps and with the window at code 0.

Tracking keeps the last edge codes of the delay window and re-checks five codes at each edge every TRACK_INTERVAL. It follows an edge that moves by at most one code between runs, and raises retrain_needed when the start code fails, an edge is lost or the window touches an end of the line.

#### Registers

The core writes and reads the registers on `clk_core` (500 MHz) through `reg_write`, `reg_addr[4:0]`, `reg_wdata[31:0]` and `reg_rdata[31:0]`. Unused bits read 0.

| address | name | bits | reset | access | meaning |
|---|---|---|---|---|---|
| 0x00 | MODE | [0] prbs15, [1] dbi_enable, [2] user, [3] div_hold, [4] track_auto | 0x02 | RW | pattern, DBI, user traffic, divider held in reset, tracking at TRACK_INTERVAL |
| 0x01 | CMD | [0] train, [1] track, [2] frame, [3] check, [4] clear | 0 | W, pulses | a command while busy is ignored, except a new DELAY or VREF target |
| 0x02 | DRIVE | [1:0] | 2 | RW | drive code |
| 0x03 | DELAY | [6:0] | 64 | RW | strobe delay index; a write walks one step every 8 ns |
| 0x04 | VREF | [5:0] | 32 | RW | Vref code |
| 0x05 | STATUS | [0] busy, [1] trained, [2] timeout, [3] closed_eye, [4] vref_one_end, [5] vref_both_ends, [6] retrain_needed, [7] framed, [8] delay run touches an end, [9] tracking | 0 | R | |
| 0x06 | ERRORS | [15:0] | 0 | R | errors of the last check, 0xFFFF with no frame or lock |
| 0x07 | TRAIN_CYCLES | [15:0] | 0 | R | core cycles of the last training or tracking run |
| 0x08 | DELAY_EDGES | [6:0] low, [14:8] high | 0 | R | passing delay run |
| 0x09 | VREF_EDGES | [5:0] low, [13:8] high | 0 | R | passing Vref run |
| 0x0A | CHECK_WORDS | [15:0] | 64 | RW | words a check compares |
| 0x0B | CHECK_BITS | [31:0] | 0 | R | bits compared by the last check |
| 0x0C | TRACK_INTERVAL | [15:0] | 256 | RW | tracking period in units of 128 ns, 0 stops it |
| 0x0D | FRAME | [3:0] boundary, [8] framed | 0 | R | word boundary found by framing |
| 0x0E | TRACK_COUNT | [15:0] | 0 | R | tracking runs since training |

### Logic flow

`make flow` takes `kradex_ctrl` through the kit's stock OpenROAD-flow-scripts on the ASAP7 cells (`flow/config.mk`, `flow/run.sh`). Synthesis runs against the slow library, repair and timing at the slow and fast corners with a hold margin of 10 ps, and the router takes the block to a clean detailed route. The flow bench then times the routed block with its own SPEF, one corner loaded at a time, and reads back the derate that the timer applied. Every output stays under `build/flow`, and `make layout-plot` draws the routed GDS into `doc/plots/layout.png`.

The constraints in `flow/kradex_ctrl.sdc` are in ps and fF, with a derate of 0.95 on early and 1.05 on late cell and net delays.

| clock or port | constraint |
|---|---|
| `clk_tx`, `clk_rx` | 1000 ps |
| `clk_core` | 2000 ps, rising with `clk_tx`, from which it is divided outside the block |
| `tx_word` | output delay against the falling edge of `clk_tx`, where the 180° retiming rank takes the word: 50 ps maximum, −50 ps minimum |
| `rx_word` | input delay from the falling edge of `clk_rx` (ck1b), 32.5 ps maximum and 15.9 ps minimum, the slice flops' clock-to-output at ss and ff (rx_slice bench) |
| register bus, core data and status | 600 ps and 0 ps against `clk_core`, counted from a core register's clock pin |
| `rx_data`, `rx_valid` | 300 ps and 0 ps against `clk_rx`, counted from a receive register's clock pin |
| delay, Vref and drive codes, divider reset | 600 ps and 0 ps against `clk_core` |
| crossings between `clk_core` and `clk_rx` | `set_max_delay -ignore_clock_latency` of one capture period, no hold check, all through `sync2` or a toggle that passes through it |

The routed block from `signoff sim signoff/kradex.toml flow` on the sources of this commit:

| figure | result | limit |
|---|---|---|
| violations after detailed routing | 0 | 0 |
| worst setup slack, ss, 5% derate (ps) | −67.05 | ≥ 0 |
| worst hold slack, ss (ps) | 27.05 | ≥ 0 |
| worst setup slack, ff (ps) | 266.18 | ≥ 0 |
| worst hold slack, ff (ps) | 8.98 | ≥ 0 |
| derate read back from the timer (%) | 5.00 | ≥ 5 |
| core area (µm²), cells | 4,430, 17,156 | |
| power at 500 MHz with the timer's default activity, ss / ff (mW) | 5.98 / 10.03 | |
| CPU time of the flow (minutes) | 104, 91 of them in detailed routing | |

The setup row at ss is not met. The worst path runs from the flagged error bits to a lane's popcount in the receive domain, and the routed clock tree puts 38 ps of skew against it. Two earlier routed runs missed by 1.99 ps and 1.42 ps on the window count and the saturating sum, which were moved off their loops in the logic, and the path that now fails had slack there. The row stays open in `signoff/pending` with those three attempts in the design failure notes.

The logic serves one byte, eight DQ at 8 Gb/s. Its power is 0.093 pJ per data bit at ss and 0.157 pJ at ff, so with the logic the energy per bit at tt is about 0.27 to 0.33 pJ/bit, beside the specification's 0.172 pJ/bit of the lane alone. The flow has no typical library corner, so this is a range.

### Blocks

| block | figure | tt | ss | ff | limit |
|---|---|---|---|---|---|
| serialiser | bits wrong of 88, word arrival swept from 0 to 450 ps | 0 | 0 | 0 | 0 |
| serialiser | final mux delay (ps) | 10.1 | 14.1 | 7.9 | ≤ 20 at ss |
| serialiser | 4 GHz duty error (ps) | 0.59 | 0.45 | 0.57 | ≤ 2 |
| driver | impedance at drive code 2 (Ω) | 47.6 | 67.4 | 35.5 | 43 to 53 at tt |
| driver | pad rise minus fall delay (ps) | −0.75 | 1.12 | −0.40 | within ±2 |
| driver | dead time, pull-up / pull-down (ps) | 6.2 / 4.4 | 9.1 / 6.1 | 5.0 / 3.6 | 3 to 10 |
| channel | victim loss at 4 GHz (dB) | 1.999 | 1.999 | 1.999 | 2.0 ± 0.1 |
| supply network | peak impedance at the die node (Ω) | 0.61 | 0.60 | 0.76 | < 0.8 |
| pdn | VDDQ bounce at the die node, DBI on (mV p-p) | 24.6 | 17.5 | 31.4 | ≤ 50 |
| pdn | VDDQ bounce at the die node, DBI off (mV p-p) | 38.3 | 27.9 | 46.2 | ≤ 50 (goal) |
| dly | range (ps) | 277 | 384 | 216 | ≥ 125 at ff |
| dly | largest / smallest step (ps) | 2.54 / 1.70 | 3.49 / 2.27 | 1.99 / 1.24 | ≤ 5 at ss, > 0 |
| dly | strobe path at the latest trainable index (ps) | 288 at 87 | 328 at 62 | 262 at 111 | |
| dly | supply sensitivity there (ps/mV) | 0.44 | 0.57 | 0.32 | |
| dly | change from 0 to 105 °C there (ps) | 25.5 | 26.1 | 23.9 | |
| dly_switch | runts and divider slips, index walked across every coarse boundary | 0, 0 | 0, 0 | 0, 0 | 0 |
| rx_div | start states ending in another phase | 0 of 3 | 0 of 3 | 0 of 3 | 0 |
| sampler | resolve 20 mV overdrive (ps) | 15.0 | 20.1 | 13.2 | ≤ 50 at ss |
| sampler_mc | offset sigma, 64 seeds (mV) | 5.72 | | | ≤ 8 |
| vref | code 32 against half of VDDQ (mV) | −0.001 | −0.004 | −0.001 | within ±1 |
| vref_kick | Vref error at the decision instant, worst code and pattern (mV) | −1.14 | +0.52 | −2.43 | within ±3 |
| vref_kick | spread of that error between patterns (mV) | 0.81 | 0.72 | 1.37 | ≤ 2 |
| rx_slice | bits wrong of 112, bench clocks | 0 | 0 | 0 | 0 |
| rx_slice | word change after the logic's ck1 edge (ps) | 522 | 530 | 516 | ≥ 250 |

The driver, channel, supply network and divider figures are those of the sign-off run of commit 007aec3, repeated by the sign-off run of commit 5ca97cb (`.ci/run` on a clean clone), which also gave the Vref, vref_kick, rx_slice and sampler figures at ss. The serialiser, dly, dly_switch, pdn and sampler_mc figures come from their benches on the sources of this commit, and the sampler's at tt and ff from its bench at those corners.

The pdn bench runs one transistor driver with its pad and channel, both strobe drivers and the other eight lines as current sources on the die's VDDQ node. Every sequence goes through the logic's DBI-AC encoder (in Icarus) for DBI on and is sent raw for DBI off: the PRBS byte, the byte 0x00, 0x0F, 0xFF, 0xF0 at 4 UI and 5 UI periods and their alternation, and the worst 12 UI sequence that a seeded search finds by superposing the die node's response to one edge. DBI-AC lets at most four of the nine lines rise in a UI, so with DBI on the search gains no more than 0.3 mV over the four-and-four byte, which DBI never inverts. The worst byte with DBI off reaches 46.2 mV at ff.

The sampler_mc bench draws a threshold offset of 25 mV over the root of the fin count for each of the sampler's 19 devices, 64 fixed seeds, and finds each seed's input offset about Vref by a search to 0.2 mV. `make sampler-mc-long` repeats it over 512 seeds and gives 5.46 mV of sigma (mean 7.07 mV, largest 23.5 mV, 13 CPU minutes), against the 6.8 mV that the design review sets for the 64-seed estimate to hold. The mean shows a systematic offset of about 7 mV at tt, with thresholds of 12.3 mV after a 0 and 2.75 mV after a 1 and no mismatch. No row gates it, and Vref training absorbs it.

Every block bench was also run once at four crossings of the specification's ranges, outside CI (`make -k -j2 crossed`), before the delay line's fine loads were split. No block stopped working or missed a row that binds at that crossing. Their table is in the document Crossed corners, in `doc`.

Still open, and listed in `signoff/pending`: setup at ss in the routed logic, the eye and the model's margin at ss with doubled wire loads, the driver's dead time there, the IBIS views, the datasheet, a tracking case that reaches the training time-out and the sign-off run's CPU budget.

### Planted faults

Each planted fault is a patch in `tests/faults` that the sign-off run applies to a copy of the project, and the row beside it must fail there. None aims at a lane row, because a fault reruns its row at every corner.

| patch | slip | row that catches it |
|---|---|---|
| `sampler_pair_swapped.patch` | the sampler's input pair wired to the wrong gates | training_done (model) |
| `dead_time_skew.patch` | the predriver device that turns the pull-down on halved | driver_skew (driver) |
| `dbi_threshold.patch` | the DBI encoder inverting at four toggles instead of five | logic_bench (logic) |
| `core_utilisation.patch` | the core utilisation raised to 70% with the cell padding kept | flow_route (flow), not counted: the flow stops in placement before it prints a figure, so the fault is listed as not caught |

## Running it

You need ngspice 45 with the ASAP7 models under `$PDK_ROOT` (default `/opt/pdk`), Verilator 5, Icarus Verilog 13, Yosys with `read_slang`, OpenROAD-flow-scripts with its ASAP7 platform under `$FLOW_HOME` (default `/opt/orfs/flow`), KLayout's Python module for the layout plot, Python 3 with the packages in `requirements.txt`, and the sign-off command `signoff`, which is installed on the project's machines and not part of this repository. Only a run whose last line is `SIGNOFF PASS` is signed off. Until every part of the specification is built the whole run ends `SIGNOFF OPEN`, with every unmet row listed in `signoff/pending`.

```
make setup      # Python packages
make check      # the measurement tests, then signoff run on signoff/kradex.toml
```

These targets run one part at a time:

| target | runs |
|---|---|
| `make lint` | Verilator and Yosys on the logic |
| `make logic`, `make reset` | the logic bench on the model, the Icarus reset test |
| `make model CORNER=ss` | block decks, the model and training at one corner |
| `make lane CORNER=ss` | the same, then the transistor lane on the trained codes |
| `make budget CORNER=ss` | the timing budget of the last model run at that corner |
| `make bench BENCH=dly CORNER=ss` | one block bench at one corner |
| `make -k -j2 crossed` | every block bench at the four crossed corners, outside CI |
| `make -k -j4 wire2` | every bench that takes wscale at tt, ss and ff with every wire load doubled, outside CI |
| `make sampler-mc-long` | the sampler mismatch search over 512 seeds, outside CI |
| `make flow`, `make layout-plot` | the logic through the OpenROAD flow, then `doc/plots/layout.png` from its GDS |
| `make model-cases` | the tt and ff parameter includes that the logic bench reads |
| `make plots` | the plots in `doc/plots` from the last runs under `build/` |

A run of the lane takes about 20 CPU minutes, the model about 3.5, the logic bench about 3 and the logic flow about 104, 91 of them in detailed routing. The whole sign-off run of commit 1d1ccb4 (`.ci/run` on a clean clone, 8 cores) took 60.3 minutes and 392 CPU minutes, about twice the budget of about 200 that a 2-core machine needs, which stays open in `signoff/pending`. `--corner` also applies to the doubled-wire rows, so at any corner `signoff sim` runs the lane, the model, dly and the sampler a second time with wscale = 2.

## Layout of the repository

| folder | holds |
|---|---|
| circuits | one SPICE subcircuit a leaf block |
| benches | ngspice decks, one a block bench, the model's parameter decks and the lane deck |
| rtl | the logic, top `kradex_ctrl` |
| model | the real-number model of the analog path, with its own README |
| tb | the logic, model and reset testbenches |
| scripts | the lane and model bench, the channel bench, the logic bench, measurement code, the timing budget and plots |
| signoff | `kradex.toml`, the locked limits and the pending list |
| doc | design review, design failure notes, crossed corners and plots |
| tests | tests of the measurement code, test cases and the planted faults |
