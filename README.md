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

RESULTS_TABLE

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
