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

## Results

The table gives the worst figure over tt, ss and ff of every binding row of the specification, of the two stretch rows and of the project's receive rows, from the runs that the datasheet names: the lane at every corner on commits 8cc4fef and d967aed, which carry the sampler's new output stage, the delay line's benches on commits e0309f7, 6cce933, 2a90191 and 0b6301b, the sampler benches on commit 1afa7b2, and the other block benches on commit 8c11868, whose circuits later sign-off runs repeat. "Schematic" is hand-written SPICE with estimated wire loads in ngspice, and "model" the real-number model. The datasheet gives every figure by corner with the run that made it.

| row | bench | source | worst figure | limit |
|---|---|---|---|---|
| PRBS7 errors, 128 bits a corner, neighbours switching | lane | schematic | 0 | 0 |
| far-end eye at ss, height and width | lane | schematic | 320.2 mV, 0.731 UI | ≥ 300 mV, ≥ 0.6 UI |
| VDDQ bounce with DBI on | pdn | schematic | 31.4 mV (ff) | ≤ 50 mV |
| strobe delay range at ff, largest step at ss, smallest step | dly | schematic | 204.4 ps, 3.01 ps, 1.02 ps (ff) | ≥ 125 ps, ≤ 5 ps, > 0 |
| strobe edge outside the old and the new index's delays on a one-index update | dly_switch | schematic | 0.054 ps (ss) | ≤ 2 ps |
| coarse-boundary step over 8 mismatch seeds at ss, mean + 4 sigma and worst | dly_mc | schematic | 4.48 ps, 3.87 ps | ≤ 5 ps |
| skew between the sampling phases over those seeds, mean ± 4 sigma (not met) | dly_mc | schematic | 14.05 ps (ss) | ≤ 6.2 ps |
| sampler clock to q at ss, 20 mV overdrive, both decisions | sampler | schematic | 28.4 ps | ≤ 50 ps |
| sampler clock to q in the lane, both decisions, doubled wire loads included | lane | schematic | 32.7 ps (ss ×2) | ≤ 40 ps |
| strobe 20–80% edge at the samplers, doubled wire loads included | lane | schematic | 21.5 ps (ss ×2) | ≤ 25 ps |
| sampler offset sigma, 64 seeds, worse history | sampler_mc | schematic | 5.78 mV (ff) | ≤ 8 mV |
| sampler threshold after a 0 less after a 1 | sampler_mc | schematic | 0.137 mV (ss) | ≤ 2 mV |
| energy per bit at tt | lane | schematic | 0.203 pJ/bit | ≤ 0.6 pJ/bit |
| IBIS against transistors, edge time and eye height | ibis | schematic | 16.75%, 0.74% | ≤ 20% |
| training time | model | model | 34.44 µs (ss) | ≤ 40 µs |
| timing margin at 1e-12, 1 ps rms random jitter (stretch) | model | model | 0.556 UI (ss) | ≥ 0.3 UI |
| VDDQ bounce with DBI off (stretch) | pdn | schematic | 46.2 mV (ff) | ≤ 50 mV |

The datasheet (`doc/datasheet.md`) is the user guide to the byte. It gives the block diagram, pins and ports, registers, operating conditions and training sequence, and every result by corner with the bench that made it. `ibis/README.md` describes the IBIS model of the DQ driver, and `model/README.md` the real-number model that the logic trains on.

The serialiser follows the multiphase-clocked tree of the reference design (Wang, "A 10 Gb/s OC-192 transmitter in 0.35 µm SiGe BiCMOS process", master's thesis, National Chiao-Tung University, 2004, section 3.2). Every 2:1 stage takes two inputs staggered by half their bit and selects in the middle of each input's stable window, so the final stage on the 4 GHz clock sets every output edge and no realigning latch is needed.

The control logic (`kradex_ctrl`) sits beside the analog byte on each die. It sends and checks PRBS7 or PRBS15 with DBI-AC coding, and trains the receiver from reset in about 35 µs: a sweep of the strobe delay index, a sweep of the Vref code at the new centre, framing on a marker word and a verify. A tracking mode then re-centres the strobe during traffic.

## Status

Every binding row of the specification is met on the schematic at tt, ss and ff: zero PRBS7 errors on transistors, the far-end eye at ss (320 mV, 0.73 UI), VDDQ bounce with DBI on (31.4 mV at worst), the strobe delay range and step, the sampler's resolution and offset, energy at tt (0.203 pJ/bit), IBIS agreement within 20% (worst 16.75%, at ff) and training in 34.4 µs on the model. The stretch rows for the timing margin (0.556 UI at ss) and the bounce with DBI off (46.2 mV at ff) are met too. The receive path holds its margins as the lane drives it: the strobe reaches every sampler rail to rail with edges of 21.5 ps at worst, the sampler's threshold no longer follows its last decision, and the delay line keeps every step between 0 and 5 ps over 8 mismatch seeds at ss and ff. The routed logic meets setup and hold at both library corners, and every planted fault is caught.

Every row of the last finished sign-off run (commit 0005f60) passed but the project's skew between the two sampling phases over mismatch (14.05 ps at ss against 6.2 ps), which is listed in `signoff/pending`. Since then the sampler's q is read where the slice reads it, on both decisions, and its output stage drives both edges of q straight from its buffers, so q follows the clock by 28.4 ps at ss in the sampler bench and by 32.7 ps at ss with doubled wire loads in the lane, against 40 ps. Every planted fault now aims at a short bench. `signoff/pending` lists the project's own open items, which `signoff` does not judge and `.ci/run` prints at its end. The datasheet names the run behind every figure.

## Planted faults

Each planted fault is a patch in `tests/faults` that the sign-off run applies to a copy of the project, and the row beside it must fail there. Every fault aims at a short bench, because a fault reruns its row at every corner and no bench reuses an earlier run. The derate fault breaks the constraint and derate step that the final timing and the fit bench share, so the fit bench's timing of the placed cells catches it without routing the block a second time.

| patch | slip | row that catches it |
|---|---|---|
| `sampler_pair_swapped.patch` | the sampler's input pair wired to the wrong gates | sampler_decisions (sampler): 12 wrong decisions in 12 at tt |
| `dead_time_skew.patch` | the predriver device that turns the pull-down on halved | driver_skew (driver) |
| `dbi_threshold.patch` | the DBI encoder inverting at four toggles instead of five | logic_bench (logic) |
| `net_derate_dropped.patch` | the shared timing step setting the net-delay derate back to 1.0, so only cell delays are derated | fit_derate (fit): 0.00% against 5% on the placed cells |
| `core_utilisation.patch` | the core utilisation raised to 70% with the cell padding kept | flow_place (fit): the padded cells take 100.7% of the core against a placement density of 52% |

## Running it

You need ngspice 45 with the ASAP7 models under `$PDK_ROOT` (default `/opt/pdk`), Verilator 5, Icarus Verilog 13, Yosys with `read_slang`, OpenROAD-flow-scripts with its ASAP7 platform under `$FLOW_HOME` (default `/opt/orfs/flow`), KLayout's Python module for the layout plot, Python 3 with the packages in `requirements.txt`, and the sign-off command `signoff`, which is installed on the project's machines and not part of this repository. Only a run whose last line is `SIGNOFF PASS` is signed off. A row of `signoff/pending` under a `kradex:` key turns a failure of that item into `SIGNOFF OPEN`, and the other rows are the project's own open items, which `signoff` does not judge.

```
make setup      # Python packages
make check      # the measurement tests, the IBIS file, then signoff run on signoff/kradex.toml
```

No tool takes more threads than the machine has cores, as `nproc` gives them (it follows `taskset`). Every ngspice run takes one thread, the logic flow takes at most four, and the IBIS generator and the logic bench's Verilator build at most two, each capped at `nproc`. The flow reads `nproc` without the `OMP_NUM_THREADS` that `signoff` sets to 1 for a bench, so under `signoff` it still takes the cores it may run on, up to four.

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
| `make dly-mc-compare` | one mismatch seed of the delay line on the short code sequence and on a full sweep, compared, outside CI |
| `make ibis`, `make ibis-commit` | the IBIS file of the DQ driver into `build/ibis`, then over the committed copy in `ibis/` |
| `make flow`, `make layout-plot` | the logic through the OpenROAD flow, then `doc/plots/layout.png` from its GDS |
| `make model-cases` | the tt and ff parameter includes that the logic bench reads |
| `make plots` | the plots in `doc/plots` from the last runs under `build/` |

The sign-off run of commit a66b329, `.ci/run` on a clean clone restricted to two cores (`taskset -c 0,1`) with an empty HOME and the machine's other cores idle, took 90.6 minutes and 10,694 CPU s (178 CPU minutes). It ended with SIGNOFF FAIL, because the `pdn` bench stopped at its deck at every corner, a fault of the lane's stimulus change that commit ba43d31 mends (see the design failure notes). The three `pdn` runs take about 50 CPU s each, so the run would take about 92 minutes with them. The four lanes took 480 to 585 CPU s each for their transistor part. In the run of commit d967aed they took 1,060 to 1,340 with other simulations on the machine's remaining cores, which slowed every bench. The table gives each bench's CPU time in the run of commit a66b329, read once a second from the processes working in each run folder of the clone, which misses the shortest processes, beside the budget that a 90-minute run on two cores allows it.

| bench | runs | CPU (s) | budget (s) |
|---|---|---|---|
| lane, with its model part | tt, ss, ff, ss with doubled wire loads | 2,897 | 2,800 |
| dly | tt, ss, ff, ss with doubled wire loads | 1,144 | 1,300 |
| dly_switch | tt, ss, ff, ss with doubled wire loads | 1,630 | 1,000 |
| dly_mc | ss, ff | 1,324 | 1,200 |
| flow | one, on up to two threads | 1,144 | 1,300 |
| model | tt, ss, ff, ss with doubled wire loads | 740 | 900 |
| rx_slice | tt, ss, ff | 270 | 300 |
| vref_kick | tt, ss, ff | 227 | 300 |
| sampler_mc | tt, ss, ff | 175 | 250 |
| serialiser | tt, ss, ff | 157 | 200 |
| pdn | tt, ss, ff | 34, stopped at its deck | 200 |
| ibis | tt, ss, ff | 98 | 150 |
| fit, rx_div, logic, sampler, driver, vref, rx_strobe, channel, reset | all their runs | 288 | 400 |
| planted faults, tests, installs and signoff itself | | 319 | 500 |
| total | | 10,447 (10,694 by the run's own count) | 10,800 |

`--corner` also applies to the doubled-wire rows, so at any corner `signoff sim` runs the lane, the model, dly and the sampler a second time with wscale = 2.

## Layout of the repository

| folder | holds |
|---|---|
| circuits | one SPICE subcircuit a leaf block |
| benches | ngspice decks, one a block bench, the model's parameter decks and the lane deck |
| rtl | the logic, top `kradex_ctrl` |
| model | the real-number model of the analog path, with its own README |
| ibis | the generated IBIS file of the DQ driver, with its own README |
| tb | the logic, model and reset testbenches |
| scripts | the lane and model bench, the channel, pdn, sampler mismatch, IBIS and flow benches, the logic bench, the IBIS generator, measurement code, the timing budget and plots |
| signoff | `kradex.toml`, the locked limits and the pending list |
| doc | datasheet, design review, design failure notes, crossed corners and plots |
| tests | tests of the measurement code, test cases and the planted faults |
