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
 VDDQ: 40 pH + 30 mOhm -> die node, 200 pF as eight damped units      Vref: 64-tap ladder
```

The serialiser follows the multiphase-clocked tree of the reference design (Wang, "A 10 Gb/s OC-192 transmitter in 0.35 µm SiGe BiCMOS process", master's thesis, National Chiao-Tung University, 2004, section 3.2). Every 2:1 stage takes two inputs staggered by half their bit and selects in the middle of each input's stable window, so the final stage on the 4 GHz clock sets every output edge and no realigning latch is needed.

## Results

Every figure below comes from the schematic (hand-written SPICE with estimated wire loads) in ngspice. No layout exists yet, and nothing here comes from the model, which is not built. Every figure is from one `signoff run signoff/kradex.toml` in `.ci/run` on a clean clone of commit 007aec3, which ended `SIGNOFF OPEN` with 26 of its 48 items passed, in 27 minutes on 8 cores.

### Lane, one DQ on transistors

The lane carries the victim's DBI-encoded PRBS7 from the logic word to the deserialised word, with both neighbours switching and the other eight lines' VDDQ currents on the die node. 128 bits are compared after 33 bits of settling, so a run shows no low error rate. The strobe delay code (index 43) and Vref code (32) are fixed from the tt block benches for now.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| PRBS7 errors in 128 bits | 0 | 11 | 0 | 0 |
| far-end eye height (mV) | 522 | 321 | 661 | ≥ 300 at ss |
| far-end eye width (UI) | 0.93 | 0.73 | 0.98 | ≥ 0.6 at ss |
| eye width at the Vref used (UI) | 0.94 | 0.71 | 0.98 | |
| energy (pJ/bit) | 0.171 | 0.145 | 0.189 | ≤ 0.6 at tt |
| VDDQ peak-to-peak on the die, DBI on (mV) | 19.3 | 13.8 | 23.8 | |

At ss the far-end eye meets its rows, but the receiver makes 11 errors, because the delay code chosen at tt puts the sampling point about 75 ps from the eye centre on the slower ss delay line (136 ps at code 0 against 95 ps at tt). The codes that training finds at each corner will replace it. With every wire load doubled at ss the eye is 247 mV and 0.58 UI (stretch rows, 2 errors).

Energy at tt splits into 82 fJ/bit for the victim's driver, 16 fJ/bit for the transmit clock buffers, 4.0 fJ/bit for the predriver, 1.6 fJ/bit for the serialiser and 8.1 fJ/bit for the receive slice, plus one ninth of the strobe path (425 fJ/bit of strobe drivers, 67 fJ/bit of strobe receiver, delay line, buffers and divider, 22 fJ/bit of strobe muxes and predrivers, 17 fJ/bit of Vref ladder).

### Blocks

| block | figure | tt | ss | ff | target |
|---|---|---|---|---|---|
| serialiser | bits wrong of 64 | 0 | 0 | 0 | 0 |
| serialiser | final mux delay (ps) | 10.1 | 14.1 | 7.9 | ≤ 20 at ss |
| serialiser | 4 GHz duty error (ps) | 0.55 | 0.42 | 0.59 | ≤ 2 |
| driver | impedance at drive code 2 (Ω) | 47.6 | 67.4 | 35.5 | 48 at tt |
| driver | pad rise minus fall delay (ps) | −0.75 | 1.12 | −0.40 | within ±2 |
| driver | dead time, pull-up / pull-down (ps) | 6.2 / 4.4 | 9.1 / 6.1 | 5.0 / 3.6 | 3 to 10 |
| channel | victim loss at 4 GHz (dB) | 1.999 | 1.999 | 1.999 | 2.0 ± 0.1 |
| channel | pulse response against inverse FFT (%) | 0.60 | 0.60 | 0.60 | |
| supply network | peak impedance at the die node (Ω) | 0.61 | 0.60 | 0.76 | < 0.8 |
| strobe delay | range (ps) | 273 | 379 | 213 | ≥ 125 at ff |
| strobe delay | largest / smallest step (ps) | 2.69 / 1.14 | 3.83 / 0.84 | 2.07 / 1.14 | ≤ 5 at ss, > 0 |
| byte divider | start states ending in another phase | 0 of 3 | 0 of 3 | 0 of 3 | 0 |
| sampler | resolve 20 mV overdrive (ps) | | 16.7 | | ≤ 50 at ss |
| Vref | code 32 against half of VDDQ (mV) | −0.001 | −0.004 | −0.001 | |
| receive slice | bits wrong of 112, bench clocks | 0 | 0 | 0 | 0 |
| receive slice | word change after the logic's ck1 edge (ps) | 522 | 530 | 516 | ≥ 250 |

The plots are in `doc/plots`: the channel's loss and crosstalk (made by `scripts/plot_channel.py`) and the far-end eye at tt (made by `scripts/plot_eye.py` from the tt lane run of the sign-off run above).

Still open, and listed in `signoff/pending`: the logic, the model and training, the VDDQ bounce bench, the sampler mismatch run, the IBIS views, the logic flow, the planted faults and the datasheet, and the PRBS row at ss.

## Running it

You need ngspice 45 with the ASAP7 models under `$PDK_ROOT` (default `/opt/pdk`), Python 3 with the packages in `requirements.txt`, and the sign-off command `signoff`, which is installed on the project's machines and not part of this repository. Only a run whose last line is `SIGNOFF PASS` is signed off. Until every part of the specification is built the whole run ends `SIGNOFF OPEN`, with every unmet row listed in `signoff/pending`.

```
make setup      # Python packages
make lane       # the lane at tt on transistors, prints its figures
make check      # the measurement tests, then signoff run on signoff/kradex.toml
```

`make bench BENCH=dly CORNER=ss` runs one block bench at one corner. `make plots` redraws the channel loss plot and the far-end eye from the last tt lane run.

## Layout of the repository

| folder | holds |
|---|---|
| circuits | one SPICE subcircuit a leaf block |
| benches | ngspice decks, one a block bench, the parents they include and the lane deck |
| scripts | the lane bench, the channel bench, measurement code and plots |
| signoff | `kradex.toml`, the locked limits and the pending list |
| doc | design review, design failure notes and plots |
| tests | tests of the measurement code |
