# DQ driver IBIS model

`kradex_dq.ibs` is the IBIS model of the Kradex DQ driver, the six-segment push-pull driver behind every DQ, the DBI line and both strobe pins. It holds one `[Model]` for each drive code, and the pins reach them through the model selector `DQ_DRIVE`. The file is generated from ngspice sweeps of the schematic, so you rebuild it rather than edit it.

| model | drive code | segments on | impedance at VDDQ/2, typ (Ω) | C_comp typ / min / max (fF) |
|---|---|---|---|---|
| `kradex_dq_code0` | 0 | 3 | 79.3 | 173.2 / 207.2 / 138.8 |
| `kradex_dq_code1` | 1 | 4 | 59.5 | 175.7 / 210.4 / 140.4 |
| `kradex_dq_code2` | 2 (default) | 5 | 47.6 | 178.2 / 213.7 / 141.9 |
| `kradex_dq_code3` | 3 | 6 | 39.6 | 180.8 / 216.9 / 143.5 |

The impedance is the pad voltage over the pull-down current with the pad held at VDDQ/2. The three columns are the project's corners:

| column | corner | VDDQ (V) | temperature (°C) | rscale, cscale |
|---|---|---|---|---|
| typ | tt | 0.700 | 25 | 1.0 |
| min | ss | 0.665 | 105 | 1.2 |
| max | ff | 0.735 | 0 | 0.8 |

## Building the file

`make ibis` runs `scripts/ibis_gen.py`, which writes its own header for each corner from the `[[corner]]` tables of `signoff/kradex.limits.toml`, runs `benches/ibis_driver.sp` for the four drive codes at the three corners (two ngspice processes at a time, about 1.5 CPU minutes in all), and writes `build/ibis/kradex_dq.ibs`. `make ibis-commit` copies it here. The output is deterministic, and signoff fails when the committed file differs from the one just built, so commit the new file with any change to the driver, its predriver or the pad load.

## What the tables hold

The I-V tables run from -0.75 V to 1.5 V in 25 mV steps, which covers -VDDQ to 2 VDDQ at every corner. The pull-up and POWER clamp tables are referred to VDDQ. The clamp tables are the pad current with every segment disabled. The GND clamp carries it up to VDDQ and holds there, and the POWER clamp carries the rest above VDDQ. They are taken out of the pull-up and pull-down tables at the pin voltages where a simulator adds them back, so the sum of the tables is the transistor current.

The V-t tables run for 250 ps in 1 ps steps into 50 Ω fixtures at the die pad, one to VSS and one to VDDQ, for each edge. Time zero is the 50% crossing of the driver input, so the buffer delay is inside the tables. That input is driven by a 25 ps source ramp through 100 Ω and two inverters (2 and 4 fins), and the transistor check below uses the same input stage. `[Ramp]` is the 20% to 80% swing and time into 50 Ω, to VSS for the rising edge and to VDDQ for the falling one.

C_comp is taken from the reactive current at 1 GHz with the pad at VDDQ/2 and the pull-down on. It includes the 150 fF pad and ESD load and the 10 fF driver route (both scaled by cscale), because the fixtures sit at the die pad.

The package is one micro-bump onto the silicon interposer. R_pkg (30 mΩ) and L_pkg (40 pH) are those of the VDDQ bump path in the specification, C_pkg (20 fF) is an estimate for the bump and its landing pad, and min and max are 20% either side. The interposer trace itself is the channel and is not part of the package.

## Check against the transistors

`signoff sim signoff/kradex.toml ibis --corner C` reads the committed file with the IBIS reader of pyibis-ami and counts the drive-code models it accepts. It then drives the interposer channel with each model at the corner's column and, beside it, with the transistor driver on the same channel, neighbours and data. Each drive code carries a rising and a falling step with the neighbours quiet. Drive code 2, which the link uses, then carries 127 bits of PRBS7 with both neighbours switching. The IBIS driver switches at the transistor run's own driver input crossings. A corner other than tt, ss or ff (doubled wire loads, or a crossed corner) uses the column of its process, and the bench says so.

The results at each corner are in the datasheet (`doc/datasheet.md`, section IBIS model).

The transistor driver in this check takes its input through half of the characterisation deck's input chain, because that chain drives two driver copies. With the full chain on one copy the input edge was faster, and the IBIS-driven edges arrived 1 ps late.

## In the model

The model part of `scripts/lane.py` builds its behavioural driver from this view. At the run's own corner it runs the same deck for drive code 2, writes a one-column file (`decks/driver/kradex_dq_run.ibs` in the run folder) and reads it back through the same reader. Its channel decks place the pad and ESD cell beside the driver, so they take C_comp less the pad's own capacitance.

## Limits of the model

The tables come from the schematic with estimated wire loads on the ASAP7 predictive models, and no layout exists. The strobe pins are given as two single-ended pins of the same model, without a `[Diff Pin]` entry. No IBIS checker other than the pyibis-ami reader is installed here, so the file has not been through the official parser.
