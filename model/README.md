# Kradex real-number model

The model stands in for the analog path of the byte around the logic. It is a cycle-based SystemVerilog module, `kradex_model`, built with the logic in Verilator. At each transmit word clock it takes the nine lines' bits, and on each receive word clock it returns the nine slices' decisions for the eight strobe edges of a word. Everything it knows about the circuits comes from one generated include, `kradex_params.svh`, which the model bench writes from short block decks at the corner of the run.

## Equations

The far-end pad of lane *l* at time *t* is the settled level before the response memory (1024 ps, about eight UI) plus every edge inside it:

    v_l(t) = v_settled + (vddq_die(t - t_far) / VDDQ) * sum_k s_edge(k)(t - t_k)  +  sum_{n = l-1, l+1} sum_k x_edge(k)(t - t_k)

Here `t_k` is the driver input edge of UI *k*, `s_rise` and `s_fall` are the far-end responses to a rising and a falling edge of the victim's own driver, and `x_rise` and `x_fall` are the victim's far-end responses to an edge of a neighbour. An edge that comes one UI after an edge of the other sign uses its own pair of responses, `q_rise` and `q_fall`, because the driver takes it over from a pad that has not settled. Each is the far-end pad of that pair of edges less the level before the pair and the first edge's plain step. Without them the model's eye at ss was 0.90 UI wide where the transistors' was 0.73 UI. Lines sit in lane order, so lanes 0 and 8 (DQ0 and DBI) have one neighbour. All responses are tables at 1 ps. The swing follows the die VDDQ that drove it, taken `t_far` (the far-end mid-swing delay) earlier.

The die VDDQ node is integrated on a 4 ps grid:

    L di/dt = VDDQ - R i - v_die        v_die = v_c + R_d (i - i_load)        C dv_c/dt = i - i_load

with L = 40 pH and R = 30 mΩ of bump and interposer, and the 200 pF of decoupling (scaled by cscale) behind its 0.5 Ω of damping resistors (scaled by rscale), all read from the `pdn_vddq` cell of the run's netlist. The load is the driver bench's supply current of one rising edge, once for every rising edge of the nine lines and once a UI for the strobe.

Strobe edge *j* crosses at the far-end pads at `t_j + t_strobe` and reaches the samplers after the insertion delay of its own edge at the present delay index. `t_strobe` is taken on a strobe that toggles every UI, as in operation, because at ss such an edge crosses about 16 ps earlier than one from a settled pad:

    t_sample(j) = t_j + t_strobe + D_rise|fall(index) + skew_ps + t_sampler + n_j,    n_j ~ N(0, 1 ps)

Even strobe edges rise and clock sampler S0 through clk, odd edges clock S1 through clkb. The sampler sees the pad averaged over its aperture, which the model folds into a second copy of the response tables, and decides against

    Vref(code) + offset -/+ hysteresis

where the hysteresis moves the threshold away from its own last decision. Since the StrongARM drives its latch through buffers, the sampler deck measures it as 0 at every corner. Inside the resolution band it decides at random. The random jitter and the random decisions are hashes of the strobe edge number with fixed seeds, so that a run repeats exactly.

The byte divider starts on the first rising delayed strobe edge after `div_rst_n` rises, passes its two-edge synchroniser and `start_ui` more UI, and from there frames a word every eight strobe edges. A word therefore moves by one UI whenever the strobe delay moves by one UI, as in the circuit. `clk_rx` rises at the delayed strobe edge that starts a word, and `rx_word` changes on its falling edge.

## Ports

| port | direction | meaning |
|---|---|---|
| `clk_tx` | in | 1 GHz transmit word clock, period checked to 1 ps |
| `tx_word[71:0]` | in | lane *l* in bits 8*l*+7 to 8*l*, bit 0 first in time, taken at each `clk_tx` rise |
| `dly_code[6:0]` | in | delay index (8 coarse + fine) in Gray code |
| `vref_code[5:0]` | in | Vref ladder code |
| `drive_code[1:0]` | in | drive code; the tables are for code 2, and another code is modelled as 2 with a warning |
| `div_rst_n` | in | byte divider reset, low holds `clk_rx` low |
| `clk_rx` | out | 1 GHz receive word clock from the divider |
| `rx_word[71:0]` | out | received words, same bit order, changing on `clk_rx` fall |
| `skew_ps` | in | added strobe insertion delay, both edges (±500 ps) |
| `swing_scale` | in | far-end swing about VDDQ/2 (0 to 4) |
| `shift_mv` | in | far-end pad shifted against the ladder (±500 mV) |
| `start_ui[3:0]` | in | divider start phase, in UI |
| `dbi_slip_ui[2:0]` | in | extra latency of the DBI lane, in UI |

The model counts failed checks in `assertion_failures`: unknown codes or `tx_word` bits after reset, knobs out of range, a `clk_tx` period off 1 ns, a Vref table that is not monotonic, and a strobe delay table that falls by more than 0.5 ps from one index to the next (the composition holds each step to about that, so a smaller dip is only reported). A missing or garbled table stops the run. `centre_offset_ps(index)` gives the signed time from the sampling instant at an index to the nearest eye centre, for the logic bench.

## Parameters

`scripts/model_params.py` runs these decks through the corner's header and netlist and writes the include:

| deck | what it gives |
|---|---|
| `benches/ibis_driver.sp`, through `scripts/ibis_gen.py` | the IBIS tables of drive code 2 at the run's own corner (pull-up, pull-down and clamp I-V, rising and falling V-t into 50 Ω to ground and to VDDQ, C_comp at 1 GHz), written as `decks/driver/kradex_dq_run.ibs` and read back through the IBIS reader. C_comp holds the pad, so the channel decks take C_comp less `pad_esd`, which they place themselves |
| `benches/model_channel.sp` | far-end step responses of a behavioural driver built from those tables, on the interposer with its pads and sampler loads, alone and one UI after an edge of the other sign, the neighbours' responses from the lane's 40 Ω, 30 ps aggressor sources, and the far-end crossing of the strobe pair toggling every UI |
| `benches/model_dly.sp` | strobe receiver, delay line and strobe buffers with the lane's loads, driven by the behavioural strobe drivers over the interposer with a 4 GHz strobe train: the eight fine steps on tap 0, the tap arrivals along the chain, and the change at ±20 mV of supply and at 20 °C away |
| `benches/model_sampler.sp` | sampler offset and hysteresis (bisected thresholds after a decision of either sign), resolve times at 15 mV and 30 mV, and the sampling instant and aperture (bisected step times) |
| `benches/model_vref.sp` | the 64 ladder taps from one operating point, with the selected path checked against its tap at codes 0, 32 and 63 |
| `benches/driver.sp` | the supply current of one rising edge on the channel |

The driver's switching coefficients come from the two fixture waveforms, as an IBIS simulator takes them: at each time point the two fixtures give two equations `ku I_up(V) + kd I_down(V) = I_fixture(V) + C_comp dV/dt` in the two unknowns.

The strobe deck runs the strobe as it toggles in operation, an edge every UI, from power-up to the end of the run. The run is cut into slots, each with its own delay code and supply, both set 20 to 40 ps into the slot. Each slot is read on its last two whole edges of each direction. An edge is whole when it has left the strobe buffers, and for a chain reading reached tap 15, before the slot ends. Because several edges are in the chain at once, each edge is followed stage by stage from its far-end crossing through the taps to the buffers. The run fails when a stage takes two UI or more (a lost edge), when a slot holds fewer than two whole edges of a direction, or when its last two edges differ by more than 0.5 ps.

| slot | code, supply | length (ps) | read |
|---|---|---|---|
| settle | 0, nominal | 200 | supply ramp, no strobe |
| fine 0 | 0, nominal | 2250 | both edges, and rising edges along the chain |
| fine 1 to 7 | 1 to 7, nominal | 1000 each | both edges |
| supply | 0, +20 mV and −20 mV | 1250 each | rising edges along the chain |
| taps | 120, nominal | 2000 | both edges along the chain |

The first slot is long because the coarse select takes about five strobe periods after power-up to load tap 0. After the jump from tap 0 to tap 15 the output takes about three periods to settle. A fine code is taken on a rising edge of tap 0 and moves the output edges from the next one, so each fine slot is four periods long and its last two edges of each direction come after the change. The run at another temperature holds the settle and fine 0 slots alone.

The delay table is composed as `D(8c + f) = D(0) + a_c - a_0 + F(f)`. `a_c` is the arrival of an edge at tap *c* with tap 15 selected, so that no tap before it carries the select's load, and `F(f)` is the fine step measured on tap 0. Index 120 itself is measured directly. The composition assumes that every tap reaches the output through the same select path, and that the fine step does not depend on the tap, because the fine stage follows the tap select. The supply and temperature sensitivities are composed the same way from the rising edges on tap 0, and are given as the delay gained per mV of supply drop and per °C of temperature rise.

The sampler's resolution is the overdrive that resolves in 100 ps (a UI less the flop's setup), from the fitted resolve time `t = a - tau ln(overdrive)`. Its sampling instant is taken from the pad crossing of the bisected step, referred to the clock's mid-swing crossing.

## Benches

`python3 scripts/lane.py model` is the model bench. It writes `kradex_params.svh` in its run folder, builds `kradex_ctrl`, the model and `tb/model_bench.sv` in Verilator, trains from reset, then checks 256 words of PRBS7 on the trained codes while it records the nine lines sent, the raw lanes received and the victim's far-end pad. It prints `train_us` (training start to done, from the logic's cycle count), `trained` and `margin_ui`, with the codes, flags and CPU time as further figures. `trained` is 1 only when training ended trained and framed without time-out or closed-eye flag, the logic's lockstep check on the trained codes is clean, the raw lanes received match those sent, and no model check failed.

`python3 scripts/lane.py lane` runs the same, then the transistor lane on the trained codes with 23 words of the logic's own encoded PRBS7 stream, the first stretch of the check where every DQ carries PRBS7 with lane *d* 17 *d* bits ahead. Vref starts at its DC value for the code and corner, and the run fails when Vref, averaged over any compared word, is more than 1 mV off it. `model_height_err_pct` and `model_width_err_pct` compare the model's far-end eye with the transistors' on the same bits, by the same measure.

## Statistical eye and timing budget

`margin_ui` is the horizontal opening at a bit error ratio of 1e-12 at the trained Vref, from `scripts/stateye.py`. It takes every pattern of eleven victim bits and of each neighbour's bits through the aperture-averaged responses, the sampler's offset and hysteresis as two equally likely thresholds, the die VDDQ noise as a Gaussian vertical term, and these timing terms:

| term | value |
|---|---|
| random jitter | 1 ps rms, Gaussian |
| strobe both-edge mismatch | ±half of D_fall − D_rise at the trained index |
| receive supply noise | 10 mV peak-to-peak, as ±5 mV times the delay's ps/mV at the trained index |
| drift between re-centrings | ±(5 °C times ps/°C plus 10 mV times ps/mV) at the trained index |

The receive supply noise and the drift between re-centrings are stated, not measured. The VDDQ noise is the rms of the die node under random DBI-off traffic on all nine lines with the strobe. The rate is an estimate from the model, not from transistors.

`scripts/timing_budget.py RUN` sums the same terms by hand for a run folder of the model bench, with the serialiser's clock duty (3 ps) and mux mismatch (4 ps) at the architecture's allowance, and prints the margin left. `make budget CORNER=ss` runs it on the last model run at that corner.

## Results

The figures below come from the lane runs of the sign-off run of commit 356457a (`.ci/run` on a clean clone, two cores), which run the model bench's part first. The lane compares 128 bits. The tt and ff columns with every wire load doubled come from `signoff sim signoff/kradex.toml lane --corner C` on commit 6c77867, because the sign-off run doubles the wire loads at ss only.

| figure | tt | ss | ff |
|---|---|---|---|
| training time on the model (us) | 34.31 | 34.53 | 34.11 |
| trained delay index, Vref code | 39, 32 | 14, 29 | 64, 32 |
| timing margin at 1e-12, model estimate (UI) | 0.752 | 0.484 | 0.806 |
| the same with every wire load doubled (UI) | 0.670 | 0.390 | 0.796 |
| lane errors on the trained codes | 0 | 0 | 0 |
| far-end eye, transistors (mV, UI) | 526, 0.929 | 323, 0.731 | 659, 0.977 |
| far-end eye, model, same bits (mV, UI) | 552, 0.967 | 334, 0.819 | 663, 0.992 |
| model height and width error (%) | 5.0, 4.1 | 3.5, 12.0 | 0.5, 1.5 |

With every wire load doubled at ss the strobe path's falling edge is 11.2 ps faster than its rising edge at the trained index (30) on a toggling strobe, and the model gives 0.390 UI of margin there. The table read on lone pulses from a settled pad put the falling edge 55 ps ahead and left no margin. The model's eye there is 334 mV and 0.79 UI against the lane's 247 mV and 0.58 UI (see Limits).

## Limits

The driver input edges sit exactly on the UI grid, so the serialiser's own data-dependent timing and the duty error of its clocks are not in the far end. At ss the victim's far-end mid-swing crossings spread over 35 ps on transistors and over 24 ps in the model (lane run at ss, 128 bits). The model's eye is therefore wider than the transistors' at ss (0.82 UI against 0.73 UI) and about as tall.

The neighbours' responses are taken with the victim's driver holding low. On a pattern, the crosstalk that the victim's driver reflects depends on its state, and the model's crosstalk is about three quarters of that of a behavioural run of the same pattern at ss.

The strobe path's delays are read a few strobe periods after each code change, once the line has settled. The output's own settling after a code step is not in the table, and after the jump from tap 0 to tap 15 it moves the rising delay by up to 2.5 ps over three periods at ss with doubled wire loads. The composed insertion delay has not been compared with the transistor lane since the table moved to a toggling strobe (on lone pulses it was about 5 ps longer than the lane's at ss).

Only drive code 2 has tables.
