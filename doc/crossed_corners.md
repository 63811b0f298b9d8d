# Crossed corners

The three locked corners pair the slow process with the low supply, the hot end and heavy passives (ss), and the fast process with the high supply, the cold end and light passives (ff). The specification's ranges also allow a crossing, which takes the process from one corner and some of the other conditions from the other. Before the corners are closed, every block bench is run once at each of the four crossings below. These runs are not part of CI.

| crossing | process | vdd and vddq (V) | temperature (°C) | rscale and cscale |
|---|---|---|---|---|
| slow_cold | ss | 0.665 | 0 | 1.2 |
| fast_hot_lowv | ff | 0.665 | 105 | 0.8 |
| slow_rc_low | ss | 0.665 | 105 | 0.8 |
| fast_rc_high | ff | 0.735 | 0 | 1.2 |

## Running the crossings

```
make -k -j2 crossed
```

This runs `signoff sim` on each block bench at each crossing, two at a time, and keeps the printed output of every run in `build/crossed/CROSSING/BENCH.log`, which ends with the CPU time of the run. To rerun one bench at one crossing, name its log, for example `make build/crossed/slow_cold/dly.log`. The target judges nothing itself: the bench prints its figures and `signoff sim` prints the verdict of each row. Use `-k` so that a failed run does not stop the others. make then exits non-zero when any run failed.

Note the following when you read the logs:

- `--corner` replaces the corners of every row, so each row of a bench is judged at the crossing, including rows that the specification sets at one corner only (driver impedance at tt, flop and mux delay, delay step and sampler resolution at ss, delay range at ff). Their verdicts are listed below but bind only at their own corner.
- wscale is held at 1, so the doubled-wire rows (`sampler_resolve_wire2`, `delay_step_wire2`) are judged on the normal-wire run and are left out of the table.
- `signoff sim` refuses a key that the deck never names. A key that neither the deck nor its cells use is therefore left out, which changes nothing in the circuit: rscale for serialiser, driver, rx_div, dly and dly_switch, vddq for serialiser and rx_div, and vdd for pdn_z.
- pdn_z and vref name neither rscale nor cscale, and vref_kick does not name rscale, although their cells (pdn_vddq, rx_vref) use both, so `signoff sim` refuses their runs at slow_rc_low and fast_rc_high. These six runs were made with ngspice on the run deck that `signoff sim` writes at the ss or ff corner, with only the rscale and cscale lines changed, and are marked with an asterisk. vref_kick started from the tt deck with the model library, temperature and supplies changed too. The refusal stands as a `tool:` row in `signoff/pending`.

## Results

All figures are from the schematic. A figure in bold missed its row. An asterisk marks a run that `signoff sim` refused and that was made with ngspice on its run deck instead.

| bench | figure | limit | slow_cold | fast_hot_lowv | slow_rc_low | fast_rc_high |
|---|---|---|---|---|---|---|
| serialiser | bits wrong | 0 | 0 | 0 | 0 | 0 |
| serialiser | bits checked | ≥ 64 | 64 | 64 | 64 | 64 |
| serialiser | tx_flop clock to output (ps) | ≤ 25 at ss | 17.4 | 11.7 | 15.5 | 11.4 |
| serialiser | final mux delay (ps) | ≤ 20 at ss | 12.8 | 9.30 | 12.4 | 8.76 |
| serialiser | 4 GHz duty error (ps) | ≤ 2 | 0.42 | 0.62 | 0.72 | 0.54 |
| driver | pad rise minus fall delay (ps) | −2 to 2 | −1.40 | 0.32 | 1.26 | −0.88 |
| driver | dead time before pull-up (ps) | 3 to 10 | 7.21 | 6.86 | 8.89 | 5.08 |
| driver | dead time before pull-down (ps) | 3 to 10 | 5.30 | 4.26 | 5.56 | 3.80 |
| driver | impedance at drive code 2 (Ω) | 43 to 53 at tt | **60.3** | **42.0** | **67.4** | **35.5** |
| channel | victim loss at 4 GHz (dB) | 1.9 to 2.1 | 1.999 | 1.999 | 1.999 | 1.999 |
| channel | pulse response against inverse FFT (%) | ≤ 5 | 0.60 | 0.60 | 0.60 | 0.60 |
| pdn_z | peak impedance at the die node (Ω) | ≤ 0.8 | 0.601 | 0.757 | 0.757* | 0.601* |
| rx_div | start states ending in another phase | 0 | 0 of 3 | 0 of 3 | 0 of 3 | 0 of 3 |
| sampler | resolve 20 mV overdrive (ps) | ≤ 50 at ss | 18.1 | 15.7 | 19.3 | 13.3 |
| vref | code 32 against half of VDDQ (mV) | −1 to 1 | −0.0006 | −0.0073 | −0.0035* | −0.0016* |
| vref_kick | Vref error after the strobe edges (mV) | −3 to 3 | −0.57 | −1.44 | +1.06* | −1.38* |
| vref_kick | pattern spread of that error (mV) | ≤ 2 | 0.65 | 1.27 | 1.02* | 0.94* |
| dly | delay range (ps) | ≥ 125 at ff | 353 | 257 | 341 | 238 |
| dly | largest step (ps) | ≤ 5 at ss | 3.52 | 2.57 | 3.43 | 2.35 |
| dly | smallest step (ps) | > 0 | 1.29 | 0.99 | 1.15 | 0.96 |
| dly | strobe path at the latest trainable index (ps) | | 317 at 68 | 273 at 93 | 308 at 70 | 268 at 100 |
| dly | supply sensitivity there (ps/mV) | | 0.63 | 0.42 | 0.53 | 0.35 |
| dly_switch | runts in the index walk | 0 | 0 | 0 | 0 | 0 |
| dly_switch | divider slips after the walk | 0 | 0 | 0 | 0 | 0 |
| dly_switch | narrowest strobe pulse (ps) | ≥ 50 | 76.5 | 90.3 | 78.5 | 93.2 |
| rx_slice | bits wrong of 112 | 0 | 0 | 0 | 0 | 0 |
| rx_slice | word change after the logic's ck1 edge (ps) | ≥ 250 | 529 | 519 | 525 | 519 |

The driver impedance at code 2 is set against the line at tt and follows process, as at the ss (67.4 Ω) and ff (35.5 Ω) corners. Its misses at the crossings are not failures of the block.

Nothing failed at the crossings. Every block kept working and met every row that binds there, and the only misses are the driver impedance rows above, which bind at tt alone. The narrowest margins are the Vref kick at fast_hot_lowv (−1.44 mV against ±3 mV) and the delay range at fast_rc_high (238 ps against 125 ps). The runs took 1.4 to 11.4 CPU minutes each, dly the longest. Each figure comes from the log of its run under `build/crossed`, or, for the asterisked ones, from the ngspice run described above.
