# Kradex 8 Gb/s data-byte slice

Kradex is one data byte of an HBM-style parallel interface between two chiplets on a silicon interposer. It carries eight DQ lines and a DBI line at 8 Gb/s per pin, with a differential strobe forwarded beside them. The transmit side serialises each line 8:1 in a multiphase-clocked CMOS mux tree and drives it through an unterminated push-pull driver of six segments. The receive side delays the strobe to the centre of the eye and samples every line on both strobe edges with two StrongARM samplers against a shared Vref ladder. A synthesisable controller, `kradex_ctrl`, sends and checks PRBS patterns with DBI-AC coding and trains the strobe delay and Vref from reset in about 35 µs.

The design is pre-layout. The analog blocks are hand-written SPICE on the ASAP7 predictive models with estimated wire loads, simulated in ngspice 45, and the controller is placed and routed with the OpenROAD flow on the ASAP7 cells. No analog layout exists, so no figure in this document comes from an extracted netlist.

## Features

- 8 Gb/s per pin, UI of 125 ps, eight DQ and one DBI line per byte
- 8:1 multiphase-clocked tree serialiser with no realigning latch, on 1, 2 and 4 GHz phases
- drive strength in four codes (three to six segments of 240 Ω at tt), 48 Ω at the default code
- forwarded differential strobe, delay line of 128 indices (16 inverter taps with eight switched-load fine steps)
- two StrongARM samplers per line, one on each strobe edge, against a 64-code Vref ladder
- DBI-AC coding, which limits the lines that rise together to four of nine
- PRBS7 and PRBS15 generator and checker on a 16-bit word a line at 500 MHz
- training of strobe delay and Vref from reset, framing, and tracking during traffic
- IBIS model of the DQ driver at every drive code, at typical, slow and fast

## Block diagram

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

The serialiser follows the multiphase-clocked tree of Wang, "A 10 Gb/s OC-192 transmitter in 0.35 µm SiGe BiCMOS process" (master's thesis, National Chiao-Tung University, 2004), section 3.2. Each 2:1 stage takes two inputs staggered by half their bit and selects in the middle of each input's stable window. The final stage on the 4 GHz phases therefore sets every output edge. The input flops launch the word on opposite 1 GHz edges to stagger the first stage.

The byte divider drives all nine receive slices and the controller's receive clock, so every slice frames its words on the same UI.

## Pins and ports

### Byte pins

| pin | direction | function |
|---|---|---|
| DQ0 to DQ7 | out (TX), in (RX) | data, 8 Gb/s |
| DBI | out (TX), in (RX) | data bus inversion, high when the byte is sent inverted |
| DQS_t, DQS_c | out (TX), in (RX) | forwarded strobe, 4 GHz, one edge per UI |
| VDDQ | supply | I/O supply of the drivers and the Vref ladder, through 40 pH and 30 mΩ of bump and interposer |
| VDD | supply | core supply of the serialiser, receiver and controller |
| VSS | supply | ground |

### Controller ports

| port | width | direction | clock | function |
|---|---|---|---|---|
| clk_core, rst_core_n | 1 | in | | 500 MHz core clock and its active-low reset, held for at least 10 clk_core cycles with all three clocks running |
| reg_write, reg_addr, reg_wdata | 1, 5, 32 | in | clk_core | register write |
| reg_rdata | 32 | out | clk_core | register read |
| tx_data | 128 | in | clk_core | user data, 16 bits a DQ, bit 0 first in time |
| tx_ready | 1 | out | clk_core | tx_data is taken this cycle |
| status | 16 | out | clk_core | the STATUS register |
| clk_tx | 1 | in | | 1 GHz transmit word clock |
| tx_word | 72 | out | clk_tx | to the nine serialisers, lane l in bits 8l+7 to 8l (DQ0 to DQ7, then DBI) |
| clk_rx | 1 | in | | 1 GHz receive word clock from the byte divider (ck1) |
| rx_word | 72 | in | clk_rx | from the nine receive slices, launched on ck1b |
| rx_data, rx_valid | 128, 1 | out | clk_rx | user data received |
| dly_code | 7 | out | clk_core | strobe delay index in Gray code |
| vref_code | 6 | out | clk_core | Vref code |
| drive_code | 2 | out | clk_core | drive code |
| div_rst_n | 1 | out | clk_core | byte divider reset, released on the delayed strobe |

Bit 0 of every word is the first in time.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD, VDDQ | 0.665 | 0.70 | 0.735 | V |
| junction temperature | 0 | | 105 | °C |
| data rate | | 8 | | Gb/s |
| core clock | | 500 | | MHz |
| transmit and receive word clocks | | 1 | | GHz |
| channel | 3 mm coupled interposer line, 2.0 dB of loss at 4 GHz, 150 fF of pad and ESD at each end | | | |

Results are given at three corners. tt is the typical process at 0.70 V and 25 °C. ss is the slow process at 0.665 V and 105 °C with resistors and capacitors 20% high. ff is the fast process at 0.735 V and 0 °C with resistors and capacitors 20% low. The interposer line keeps its own values at every corner.

## Registers

The core writes and reads the registers on `clk_core` through `reg_write`, `reg_addr`, `reg_wdata` and `reg_rdata`. Unused bits read 0.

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
| 0x0D | FRAME | [3:0] boundary, [8] framed | 0 | R | word boundary found by framing, taken when a framing or check result returns |
| 0x0E | TRACK_COUNT | [15:0] | 0 | R | tracking runs since training |

Drive codes 0 to 3 enable three to six driver segments. The Vref code sets Vref to VDDQ × (0.2 + 0.6 × code / 64), so code 32 is half of VDDQ. The delay index runs from 0 to 127 as eight times the coarse tap plus the fine step.

The controller drives the delay index to the delay line on `dly_code` in reflected binary Gray code (index XOR index shifted right by one), so index 47 goes out as 0111000 and index 48 as 0101000. The line takes all seven pins into one register clocked by its selected tap. Because a step of one index changes one pin, that register can only take the old or the new index, never a mix of their bits. Bits 6 to 3 are the Gray code of the coarse tap, and the line decodes the fine step from all seven registered bits. A new code moves the strobe edges from the second rising edge of the selected tap after it at the latest, about one to two strobe periods later.

## Training

Write CMD.train after reset with the pattern and DBI mode set in MODE. The sequencer then:

1. sweeps the strobe delay index at Vref code 32 and takes the centre of the passing run,
2. sweeps the Vref code at that index and takes the centre of its passing run,
3. frames on a marker word to find the word boundary,
4. verifies the codes with the lockstep PRBS compare over CHECK_WORDS words.

STATUS.trained is set when all four steps pass. A closed eye ends the sweep by time-out with STATUS.timeout and STATUS.closed_eye set. The Vref code returns to its reset value (32), and the delay index is left where the sweep stopped (127). With MODE.track_auto set, tracking re-checks five codes at each edge of the delay window every TRACK_INTERVAL and follows an edge that moves by at most one code between runs. It raises retrain_needed when the start code fails, an edge is lost or the window touches an end of the line.

| figure | source | tt | ss | ff | limit |
|---|---|---|---|---|---|
| training time (µs) | model | 34.31 | 34.53 | 34.11 | ≤ 40 |
| trained delay index, Vref code | model | 39, 32 | 14, 29 | 64, 32 | |

The model bench trains the RTL in Verilator on the real-number model, whose parameters come from block decks at the same corner. At ss the passing delay run is 1 to 28 and the Vref run 7 to 51. These figures are from the sign-off run of commit 356457a (`.ci/run` on a clean clone, two cores). `doc/plots/training_tt.png` shows the sweeps at tt.

## Electrical characteristics

Every figure names its bench. A figure from `lane`, the block benches, `pdn` or `ibis` comes from transistors (the schematic) in ngspice, and a figure from `model` from the real-number model. Each bench was run on its own with `signoff sim signoff/kradex.toml BENCH --corner C`, and the sign-off run repeats all of them. The lane figures are from `signoff sim signoff/kradex.toml lane --corner C --at wscale=W` at every corner and both wire factors on commit 162d162, whose circuits are those of the sign-off run of commit 8c11868, and each lane run trains on the model first, which gives the model figures beside it. The driver, channel, supply-network and divider figures are from the sign-off run of commit 007aec3, repeated by later sign-off runs, and the other block figures from their benches on the present circuits.

### Link

The lane bench runs one DQ on transistors from logic word to logic word with the trained delay index and Vref code. It carries the DBI-encoded PRBS7 from the controller, with both neighbours switching and the other lines' VDDQ currents on the die node. It compares 128 bits after 32 bits of settling, so a run proves no low error rate. The timing margin at 1e-12 is an estimate from the model's statistical eye, which assumes 1 ps rms random jitter, 10 mV peak-to-peak of receive supply noise and a drift of 5 °C and 10 mV between re-centrings.

| figure | source | tt | ss | ff | limit |
|---|---|---|---|---|---|
| PRBS7 errors in 128 bits on the trained codes | lane | 0 | 0 | 0 | 0 |
| far-end eye height (mV) | lane | 522 | 320 | 654 | ≥ 300 at ss |
| far-end eye width (UI) | lane | 0.93 | 0.73 | 0.98 | ≥ 0.6 at ss |
| timing margin at 1e-12 (UI) | model | 0.768 | 0.556 | 0.800 | ≥ 0.3 (goal) |
| model against lane, eye height (%) | lane | 5.9 | 4.2 | 1.3 | ≤ 20 |
| model against lane, eye width (%) | lane | 3.9 | 11.9 | 1.5 | ≤ 20 |
| worst word-average Vref offset over the compared bits (mV) | lane | 0.09 | 0.40 | 0.05 | ≤ 1 |
| strobe 20–80% edge at the samplers (ps) | lane | 8.7 | 13.9 | 5.9 | ≤ 25 |
| strobe swing at the samplers (% of VDD) | lane | 103 | 103 | 103 | ≥ 95 |
| sampler clock to q on the trained codes, both decisions (ps) | lane | 18.2 | 25.7 | 13.6 | ≤ 40 |

The sampler clock-to-q row reads q of both samplers on both decisions, and the later of q and qb, from the lane runs of commits 8cc4fef (tt and ss) and d967aed (ff), whose eyes, errors, edges and energy repeat those above to the printed digit. The lane in the sign-off run of commit a66b329, whose bench clocks and words set no time-step breakpoints, repeats them within its 1 ps grid: 521.8, 320.1 and 654.0 mV, 0.932, 0.732 and 0.977 UI, strobe edges of 8.66, 13.84 and 5.98 ps and clock to q of 18.16, 25.67 and 13.67 ps at tt, ss and ff, and 292.4 mV, 0.703 UI, 21.55 ps and 32.73 ps at ss with doubled wire loads, with no error at any of them. The eye is folded about its own centre over 3 UI, and a passing span that reaches either end of the fold stops the run with an error rather than a clipped figure. `doc/plots/eye_tt.png` and `doc/plots/eye_ss.png` show the far-end eyes of these runs with the trained Vref and sampling instants. `doc/plots/bathtub_ss.png` shows the model's bathtubs at 1e-12 at every corner and a Vref scan at ss.

`make budget CORNER=ss` sums the timing budget of a model run by hand, and `python3 scripts/timing_budget.py FOLDER` does the same on a lane run's folder. On the lane run at ss of commit 8cc4fef (`signoff sim signoff/kradex.toml lane --corner ss`), which trains on delay index 25, it comes to 72.7 ps (0.581 UI): ISI 16.8 ps, the strobe phase skew over mismatch 14.1 ps, random jitter at 1e-12 14.1 ps, crosstalk 8.5 ps, drift between re-centrings 7.0 ps, supply-noise jitter 3.0 ps, and allowances for duty (3.0 ps), mux mismatch (4.0 ps), rise and fall skew (0.3 ps) and supply (2.0 ps). That leaves 0.42 UI. The phase skew term is the mismatch run's figure at the corner (14.05 ps at ss and 11.11 ps at ff, commit 0b6301b, the larger at tt), because one trained code serves both phases. The strobe delay table comes from a strobe that toggles every UI, as in operation, because a lone pulse put the falling insertion delay up to 55 ps short of the rising one at ss with doubled wire loads.

### Margins with doubled wire loads

Every estimated wire load is doubled with wscale = 2, which stands in for the layout of the analog blocks. The lane and model columns come from the lane runs of the link table. The sampler columns come from `signoff sim signoff/kradex.toml sampler --corner C` on commit 1afa7b2, which runs both wire factors. The dly columns come from `signoff sim` of the dly bench at each corner and wire factor on commit 8c11868, and the pdn columns at wscale 2 from `signoff sim signoff/kradex.toml pdn --corner C --at wscale=2` on that commit.

| figure | source | tt ×1 | tt ×2 | ss ×1 | ss ×2 | ff ×1 | ff ×2 |
|---|---|---|---|---|---|---|---|
| far-end eye height (mV) | lane | 522 | 547 | 320 | 293 | 654 | 660 |
| far-end eye width (UI) | lane | 0.93 | 0.90 | 0.73 | 0.70 | 0.98 | 0.97 |
| PRBS7 errors in 128 bits | lane | 0 | 0 | 0 | 0 | 0 | 0 |
| timing margin at 1e-12 (UI) | model | 0.768 | 0.756 | 0.556 | 0.470 | 0.800 | 0.802 |
| model against lane, eye height / width (%) | lane | 5.9 / 3.9 | 1.9 / 6.0 | 4.2 / 11.9 | 14.1 / 12.5 | 1.3 / 1.5 | 0.9 / 2.0 |
| trained delay index, Vref code | model | 47, 32 | 39, 32 | 25, 30 | 65, 31 | 67, 32 | 61, 32 |
| strobe 20–80% edge at the samplers (ps) | lane | 8.7 | 12.9 | 13.9 | 21.5 | 5.9 | 8.3 |
| sampler clock to q on the trained codes, both decisions (ps) | lane | 18.2 | | 25.7 | 32.7 | 13.6 | |
| sampler clk to q, 20 mV overdrive (ps) | sampler | 19.9 | 24.0 | 28.4 | 35.6 | 15.2 | 17.4 |
| delay range (ps) | dly | 239 | 242 | 302 | 308 | 204 | 206 |
| largest delay step (ps) | dly | 2.88 | 2.54 | 3.13 | 2.73 | 2.72 | 2.60 |
| VDDQ bounce, DBI on / off (mV p-p) | pdn | 24.6 / 38.3 | 24.6 / 39.3 | 17.5 / 27.9 | 17.2 / 27.3 | 31.4 / 46.2 | 31.7 / 48.1 |
| energy (pJ/bit) | lane | 0.203 | 0.222 | 0.168 | 0.191 | 0.227 | 0.247 |

Only ss suffers. The doubled loads on the transmit side slow the serialiser, predriver and pad edges, so the far-end eye closes to 293 mV and 0.70 UI, below the 300 mV of its stretch row, although the lane carries its 128 bits without error on the trained codes and the width meets 0.6 UI. The model keeps 0.470 UI of margin there, and its eye is 14% taller and 12% wider than the lane's, within the 20% it is held to. The strobe stays rail to rail at every sampler with edges of 21.5 ps at worst, and the sampler's q then moves 32.7 ps after its clock at worst on the trained codes. The lane's clock-to-q row comes from the lane runs of commits 8cc4fef (tt, ss and ss ×2) and d967aed (ff), after the sampler's output stage changed, and was not rerun at tt and ff with doubled wire loads.

### VDDQ bounce

The pdn bench runs one transistor driver with its pad and channel, both strobe drivers, and the other eight lines as current sources on the die's VDDQ node. It sends the PRBS byte, the byte 0x00, 0x0F, 0xFF, 0xF0 at 4 UI and 5 UI periods and their alternation, and the worst 12 UI sequence that a seeded search finds by superposing the node's response to one edge. With DBI on, every sequence goes through the controller's encoder first.

| figure | source | tt | ss | ff | limit |
|---|---|---|---|---|---|
| VDDQ peak-to-peak at the die node, DBI on (mV) | pdn | 24.6 | 17.5 | 31.4 | ≤ 50 |
| VDDQ peak-to-peak at the die node, DBI off (mV) | pdn | 38.3 | 27.9 | 46.2 | ≤ 50 (goal) |
| peak impedance of the die node (Ω) | pdn_z | 0.61 | 0.60 | 0.76 | < 0.8 |

### Energy

Energy per bit of one DQ at tt is 0.203 pJ/bit (lane bench on commit 162d162, limit 0.6 pJ/bit). It includes the line's clock buffers, the DBI line's share and one ninth of the strobe path. The DBI line's predriver and driver energy is scaled by its toggles against the victim's (56 against 49 in the compared words) and shared over the eight data bits.

| part | fJ/bit |
|---|---|
| driver of the line | 84.4 |
| transmit clock buffers | 16.2 |
| predriver | 4.0 |
| serialiser | 1.6 |
| receive slice | 7.8 |
| DBI line, one eighth of its predriver and driver | 15.8 |
| strobe drivers, one ninth of 425 | 47.3 |
| strobe receiver, delay line, buffers and divider, one ninth of 191 | 21.2 |
| strobe muxes and predrivers, one ninth of 22 | 2.4 |
| Vref ladder, one ninth of 17 | 1.9 |

The strobe receive path takes 191 fJ a bit, where it took 68 fJ with 1-fin delay taps and a two-stage strobe buffer in the sign-off run of commit 356457a. The 24-fin taps and the 160-fin buffer stage buy the delay line's step under mismatch and a rail-to-rail strobe at every sampler.

The routed controller adds 0.090 to 0.149 pJ per data bit (see Controller).

### Transmitter

| figure | source | tt | ss | ff | limit |
|---|---|---|---|---|---|
| bits wrong of 88, word arrival swept from 0 to 450 ps | serialiser | 0 | 0 | 0 | 0 |
| final mux delay (ps) | serialiser | 10.1 | 14.1 | 7.9 | ≤ 20 at ss |
| 4 GHz duty error (ps) | serialiser | 0.59 | 0.45 | 0.57 | ≤ 2 |
| impedance at drive code 2 (Ω) | driver | 47.6 | 67.4 | 35.5 | 43 to 53 at tt |
| pad rise minus fall delay (ps) | driver | −0.75 | 1.12 | −0.40 | within ±2 |
| dead time, pull-up / pull-down (ps) | driver | 6.2 / 4.4 | 9.1 / 6.1 | 5.0 / 3.6 | 3 to 10 |
| victim loss of the interposer at 4 GHz (dB) | channel | 1.999 | 1.999 | 1.999 | 2.0 ± 0.1 |

`doc/plots/channel_loss.png` shows the interposer's loss and crosstalk.

### Strobe delay line

| figure | source | tt | ss | ff | limit |
|---|---|---|---|---|---|
| range (ps) | dly | 238.8 | 301.8 | 204.4 | ≥ 125 at ff |
| largest / smallest step (ps) | dly | 2.79 / 1.51 | 3.01 / 1.95 | 2.71 / 1.02 | ≤ 5 at ss, > 0 |
| tap / fine step (ps) | dly | 15.3 / 1.83 | 19.2 / 2.39 | 13.1 / 1.54 | |
| strobe path at the latest trainable index (ps) | dly | 284 at 100 | 313 at 79 | 268 at 117 | |
| supply sensitivity there (ps/mV) | dly | 0.38 | 0.48 | 0.28 | |
| change from 0 to 105 °C there (ps) | dly | 23.1 | 23.6 | 21.8 | |
| coarse-boundary step over 8 mismatch seeds, mean ± sigma (ps) | dly_mc | | 2.53 ± 0.49 | 2.43 ± 0.30 | |
| coarse-boundary step, mean + 4 sigma / mean − 4 sigma (ps) | dly_mc | | 4.48 / 0.56 | 3.64 / 1.21 | ≤ 5 at ss / > 0 |
| worst step and non-monotonic steps over those seeds | dly_mc | | 3.87 ps, 0 | 3.11 ps, 0 | ≤ 5 ps at ss, none |
| skew between the sampling phases over those seeds, mean / sigma (ps) | dly_mc | | −3.85 / 2.56 | −2.45 / 2.17 | |
| that skew, larger magnitude of mean ± 4 sigma (ps) | dly_mc | | 14.05 | 11.11 | ≤ 6.2, not met |
| edge outside the old and the new index's delays, one-index updates (ps) | dly_switch | 0.010 | 0.054 | 0.012 | ≤ 2 |
| latest first moved edge after a code write (strobe periods) | dly_switch | 2.66 | 2.75 | 2.68 | |
| runts and divider slips over that walk | dly_switch | 0, 0 | 0, 0 | 0, 0 | 0 |
| divider start states ending in another phase | rx_div | 0 of 3 | 0 of 3 | 0 of 3 | 0 |

A code written to `dly_code` is taken on the first rising edge of the selected tap after the write and released in the low phase that follows, together with the coarse select, so every output edge after it carries the new index and no edge carries a third one. The first moved edge leaves the line 1 to 3 strobe periods after the write, the line's own delay included. A one-index update moves every strobe edge by that index's own step (the tap or fine step above), and no edge of the update lies more than 0.06 ps outside the old and the new index's delays at tt, ss and ff (0.31 ps at ss with doubled wire loads, on the first rising edge from tap 3 as the index steps from 32 to 31).

The dly figures come from `signoff sim signoff/kradex.toml dly --corner C` on commits e0309f7 (ss, and ss with doubled wire loads, where the largest step is 3.04 ps) and 6cce933 (tt and ff), which carry the same deck. The sweep writes each index on a source ramp that ends at least 40 ps (60 ps with doubled wire loads) before the tap edge that takes it, gives a fine index one strobe period and a coarse one two, and reads each index on the edges of the take of the next one. A first 2 ns run at index 0 times the register clock on every tap for that schedule. The dly_switch bench steps the index by one through every coarse boundary both ways and through the fine steps that change all three fine bits, and crosses 47/48 at eight instants of the strobe period each way, with the code bits 2 ps apart. It times every output edge of both strobe phases against its pad edge. Behavioural sources drive the code pins, because the corners of a PWL ramp are breakpoints that re-phase the time steps of an edge in flight and moved it by up to 0.4 ps at ff. Each change owns three strobe periods and a sixteenth (four and a sixteenth with doubled wire loads). Its figures come from `signoff sim signoff/kradex.toml dly_switch --corner C` on commit 2a90191. On the line before the fine bits were registered the same walk gave 17.88 ps at ss and 19.15 ps at ss with doubled wire loads (commit daa6450). The delay line's tap inverters and pass gates are 24 fins wide, so that threshold mismatch moves a coarse boundary's step by about half a picosecond. `dly_mc` gives every device of the strobe receiver, the line and both strobe buffers its own threshold draw (25 mV on one fin over the root of the fin count) for each of 8 fixed seeds. It reads every coarse boundary on both edges, each code in the last strobe period before the next code is taken, and the skew between the sampling phases (strobeb's edge less strobe's, less half a strobe period, on rising and falling edges) at every code that training can choose. Its figures come from `signoff sim signoff/kradex.toml dly_mc --corner C` on commit 0b6301b, whose Newton tolerances (reltol 3e-3, vntol 0.1 mV, abstol 1 nA) moved no pooled figure by more than 0.06 ps from the default ones of commit 933aca1. The short code sequence of one seed differs from a full sweep by 0.036 ps (`make dly-mc-compare`, commit 0b6301b). The phase skew misses its row, mostly through the duty error of the single-ended strobe before the phase split, as the design failure notes record.

### Sampler and Vref

| figure | source | tt | ss | ff | limit |
|---|---|---|---|---|---|
| clk to q, 20 mV about Vref, worst of q rising, q falling and the later of q and qb (ps) | sampler | 19.9 | 28.4 | 15.2 | ≤ 40 |
| clk to q rising / falling (ps) | sampler | 19.9 / 19.3 | 28.4 / 27.6 | 15.2 / 14.4 | |
| held outputs moved past VDD/4, wrong decisions | sampler | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| strobe 20–80% edge / swing at the sampler clock pin (ps / % of VDD) | sampler | 8.5 / 105 | 13.7 / 103 | 5.7 / 105 | ≤ 25 / ≥ 95 |
| offset sigma, 64 seeds (mV) | sampler_mc | 5.65 | 5.74 | 5.78 | ≤ 8 |
| offset sigma of the worse history (mV) | sampler_mc | 5.65 | 5.74 | 5.78 | ≤ 8 |
| threshold after a 0 less after a 1, worst seed (mV) | sampler_mc | 0.116 | 0.137 | 0.105 | ≤ 2 |
| offset mean, 64 seeds (mV) | sampler_mc | 5.90 | 3.25 | 9.63 | |
| code 32 against half of VDDQ (mV) | vref | −0.001 | −0.004 | −0.001 | within ±1 |
| Vref error at the decision instant, worst code and pattern (mV) | vref_kick | −1.58 | −0.86 | −2.39 | within ±3 |
| spread of that error between patterns (mV) | vref_kick | 0.92 | 0.80 | 0.99 | ≤ 2 |
| strobe receiver duty error, 0.2 to 0.5 V common mode (ps) | rx_strobe | 0.48 | 1.99 | 0.26 | ≤ 3 |
| strobe receiver delay spread over that range (ps) | rx_strobe | 10.1 | 10.5 | 8.8 | |
| bits wrong of 112, bench clocks | rx_slice | 0 | 0 | 0 | 0 |
| word change after the controller's ck1 edge (ps) | rx_slice | 522 | 530 | 516 | ≥ 250 |

The sampler benches clock the sampler as the lane does: a copy of the delay line's output inverters drives `rx_clkbuf`, whose clock net carries the route and the other eight slices. Each StrongARM output drives two inverters, and these buffers drive both edges of q and qb directly, with a weak cross-coupled keeper that holds the decision while both sides precharge. The StrongARM therefore sees the same load whatever q holds, and the threshold does not follow the last decision. The sampler bench reads clk to q where the slice reads it: q carries two flops, as S1's q does, and the bench times q rising on a 1, q falling on a 0 and the later of q and qb. It applies alternating decisions and runs of three equal ones, with a full-swing bit between every two sampled bits, counts held outputs that move past a quarter of VDD from their rail and counts decisions whose q is not the sign of the input. The mismatch run draws 25 mV over the root of the fin count on each of the sampler's devices and searches the threshold after a 0 and after a 1 for every seed. The offset mean is systematic and Vref training absorbs it. The sampler, sampler_mc, vref_kick and rx_slice figures come from `signoff sim signoff/kradex.toml BENCH --corner C` on commit 1afa7b2 at tt, ss and ff, and the rx_strobe figures from commit 8c11868. With the set-reset latch that the output drivers replace, the sampler bench on commit 553c8e3 read 40.05 ps from clk to a falling q at ss. The lane figures of the link table were taken with that latch.

## IBIS model

`ibis/kradex_dq.ibs` describes the DQ driver at drive codes 0 to 3, one `[Model]` each behind the model selector `DQ_DRIVE`, with typical, minimum and maximum columns from tt, ss and ff. `make ibis` generates it from ngspice sweeps of the predriver and driver segments, and the sign-off run rebuilds it and compares it with the committed file. `ibis/README.md` describes the tables, their fixtures and time origin, and the package values.

| model | drive code | segments on | impedance at VDDQ/2, tt (Ω) | C_comp at tt (fF) |
|---|---|---|---|---|
| `kradex_dq_code0` | 0 | 3 | 79.3 | 173.2 |
| `kradex_dq_code1` | 1 | 4 | 59.5 | 175.7 |
| `kradex_dq_code2` | 2 | 5 | 47.6 | 178.2 |
| `kradex_dq_code3` | 3 | 6 | 39.6 | 180.8 |

C_comp includes the 150 fF pad and ESD load. The ibis bench reads the file with the IBIS reader of pyibis-ami, then drives the interposer with each model at the corner's column and with the transistor driver on the same channel, neighbours and data. Every drive code carries a rising and a falling step, and drive code 2 carries 127 bits of PRBS7 with both neighbours switching. The model's own driver is built from IBIS tables of drive code 2 made at the run's corner by the same generator.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| models read by pyibis-ami | 4 | 4 | 4 | ≥ 4 |
| far-end 20% to 80% edge time, IBIS against transistors, worst of codes and edges (%) | 0.81 | 1.40 | 16.75 | ≤ 20 |
| far-end eye height at code 2, IBIS against transistors (%) | 0.35 | 0.74 | 0.05 | ≤ 20 |
| far-end 50% arrival, IBIS less transistors, largest (ps) | -0.21 | -0.36 | -0.14 | |
| far-end eye height at code 2, transistors (mV) | 516.3 | 333.8 | 640.3 | |

These figures come from `signoff sim signoff/kradex.toml ibis --corner C` on the committed file, at about 1.4 CPU minutes a corner. The worst edge error at ff is the falling edge of drive code 0. That driver is weaker than the line, so the far end of its falling edge pauses on the first reflection at 0.147 V, which is the 80% level to within a millivolt. The transistor trace touches that level 8.5 ps before the IBIS trace does, although the two traces differ by under 1 mV on the plateau. Every other code and edge agrees within 1.4%.

## Controller

The controller (`rtl/`, top `kradex_ctrl`) holds the PRBS7 and PRBS15 generator and checker, the DBI-AC encoder and decoder, the 16:8 and 8:16 gearboxes at 1 GHz, the register file and the training sequencer. Verilator (`-Wall`) and Yosys (`read_slang`, `synth`) read it without a warning (`make lint`).

| bench | figure | result | limit |
|---|---|---|---|
| logic | failed checks, every case | 0 | 0 |
| logic | PRBS bits compared | 278,400 | ≥ 32,767 |
| logic | closed eye gives its flag | 1 | 1 |
| logic | listed misses (not counted as failures) | 1 | |
| reset | outputs unknown after reset, of 266 checked | 0 | 0 |

The logic bench closes the controller around the model with the committed tt and ff parameter includes. Its cases are whole PRBS7 and PRBS15 periods through gearbox and DBI, the registers, training on a typical eye, a closed eye, an eye taller than the ladder and a shifted eye, strobe insertion delay stepped across one UI on the ff table, user words from all 16 start phases of the divider, the DBI lane 2 UI late, a strobe drift of −52 ps over 200 µs during traffic, tracking with the window moved by 40 ps and with the window at code 0, and a tracking run stopped at its cycle limit. That last case shortens the limit of its own run to 600 cycles from the bench, because a tracking run on the model always ends by its own search within about 1,300 cycles. The one listed miss is in the ff skew sweep at 62.5 ps, where the passing run starts at code 0, so its true low edge is hidden: training centres the visible run 0 to 62 at index 31, three fine steps from the model's centre of 28, and keeps more than 0.3 UI to both edges of the run, which the case holds it to. The reset test runs in Icarus, so that an unknown output fails it.

### Placed and routed

`make flow` takes the controller through the stock OpenROAD flow on the ASAP7 cells. Synthesis runs against the slow library, and repair and timing at the slow and fast library corners with a hold margin of 10 ps. The flow bench times the routed block on its own SPEF, one corner at a time, and reads back the derate that the timer applied. `doc/plots/layout.png` shows the routed block.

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

The datapath registers (pattern, encoded word, transmit halves, receive history, decoded word, checker tails and count stages) have no reset, so they map to the plain flop with no tie cell. Each is loaded from a known value on every clock edge while the reset is held, which is why `rst_core_n` must stay low for at least 10 clk_core cycles with all three clocks running, as the reset test holds it. Only control state is reset. The delay-run choice of training keeps the first inner run of the widest width and of one and two codes less, with the runs from code 0 and to code 127, in place of a 128-bit pass map, and a test against the training rule on 200 pass maps runs in Icarus (`tests/test_rtl_delay_choice.py`).

The routed block from `signoff sim signoff/kradex.toml flow --corner tt`, run from scratch on one thread, before (commit 72f5acf) and after the datapath registers lost their resets and the pass map its 128 bits (commit ac77498):

| figure | before | after | limit |
|---|---|---|---|
| violations after detailed routing | 0 | 0 | 0 |
| worst setup slack, ss, 5% derate (ps) | 49.96 | 47.99 | ≥ 0 |
| worst hold slack, ss (ps) | 16.04 | 18.25 | ≥ 0 |
| worst setup slack, ff (ps) | 262.70 | 248.01 | ≥ 0 |
| worst hold slack, ff (ps) | 5.84 | 6.70 | ≥ 0 |
| derate read back from the timer (%) | 5.00 | 5.00 | ≥ 5 |
| cells, of them flops and tie cells | 17,277, 2,518, 2,527 | 11,438, 1,574, 551 | |
| core area, cell area (µm²) | 5,781, 2,291 | 3,743, 1,457 | |
| energy per data bit, every net at 0.1 activity, ss / ff (pJ/bit) | 0.0693 / 0.1147 | 0.0460 / 0.0763 | |
| energy per data bit, the timer's default activity, ss / ff (pJ/bit) | 0.0892 / 0.1486 | 0.0796 / 0.1330 | |
| CPU time of the flow, of it detailed routing (s) | 2,243, 1,963 | 1,375, 1,140 | |

The fit bench (`signoff sim signoff/kradex.toml fit`) runs the flow to its placed ports, by which point the flow's first global placement has placed the cells. It times that placement at ss on parasitics estimated from the placement, with the same constraint reading and derated and plain path reports as the final timing (`flow/derate.tcl`), and then lets the global placer size the padded cells against the core. The padded cells take 50.17% of the core against a placement density of 52% (row `flow_place`, margin 1.83%), and the derate read back on the placed design is 5.00% (row `fit_derate`). These figures come from `signoff sim signoff/kradex.toml fit --corner tt` on commit a2bfdea, which took 150 CPU s. Because the constraints are read before the ports are buffered, the clock ports get no buffer, as in the flow's own global placement, which reports the same 50.17% (`signoff sim signoff/kradex.toml flow --corner tt` on commit b58e5cc).

The worst setup path at ss runs into the checker's error accumulator. The checker compares lanes 0 to 3 on the edge that brings a word and lanes 4 to 7 on the next, and its counts take two stages of two lanes each. Signals are routed on M2 to M5, with M2 and M3 kept mostly for pin access. The 4x flop with a true output is left out, so that plain flops map to the 1x flop.

The controller serves one byte of eight DQ at 8 Gb/s, so with every net toggling once in ten clock periods it takes 0.046 pJ per data bit at ss and 0.076 pJ at ff, a third less than before. The timer's default activity propagates through the registers and settles where the netlist's loops take it, and in the smaller netlist it reaches the sequencer and the transmit path, so that figure falls by only 11%. The before column's fixed-activity figures come from the same timing script run on the routed block of commit 72f5acf. With the controller, the energy per bit at tt lies between about 0.29 and 0.35 pJ/bit. The flow has no typical library corner, so this is a range.

## Not run, and open items

- No layout of the analog blocks exists. The doubled-wire table stands in for it.
- The lane runs compare 128 bits a corner, so a lower error rate is an estimate of the model.
- The crossed corners (document Crossed corners) were run once on the block benches, before the delay line's fine loads were split and before its taps were widened, the strobe buffer tapered and the sampler's latch buffered, and are not part of CI.
- At ss with every wire load doubled, the far-end eye (293 mV, 0.70 UI) misses the 300 mV of its stretch row, and the driver's pull-up dead time is 10.06 ps against the project's 3 to 10 ps.
- The skew between the two sampling phases over mismatch (14.05 ps at ss, 11.11 ps at ff) misses the project's 6.2 ps. It is a duty error of the single-ended strobe before the phase split, and a duty corrector or a line that carries both phases is not built.
- In the two-core sign-off run of commit a66b329 the delay line's mismatch run took 1,324 CPU s for ss and ff against 1,200, the switching bench 365 to 489 CPU s a run against about 150, and the lane's transistor part 3.0 to 3.7 CPU s a bit against about 2.
- That run took 90.6 minutes on two cores, within the 100 minutes it is held to, but stopped red on the `pdn` bench, which a later commit mends (see the README).
- The findings of the review of the built byte that are still open are listed in the design review and in `signoff/pending`.
- A read path driven by a DRAM-side driver model, and per-bit deskew, are not built.

`signoff/pending` lists every open item with its reason.
