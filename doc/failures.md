# Design failures

Each entry gives what failed, the cause and the fix, in the order met.

## Interposer channel

**Loss too low on the first cut.** With 5.2 Ω/mm of DC resistance and the skin branch, |S21| at 4 GHz was 1.50 dB against 2.0 ± 0.1 dB. The loss at 4 GHz is mostly the trace's DC resistance, and the skin branch adds only about 0.5 Ω/mm there. The DC resistance was raised to 6.87 Ω/mm and a dielectric branch worth about 0.15 dB was added, which gives 1.999 dB at every corner (`channel` bench).

**Z0 and flight time off target.** The geometric mean of the open and shorted input impedances gave 53 Ω, and the phase-slope group delay gave 26.4 ps, against the planned 47 Ω and 28 ps. At 4 GHz the series resistance (7.4 Ω/mm) is comparable with ωL (11.3 Ω/mm), so |Z0| includes the loss and dispersion lowers the group delay. The bench now extracts L and C at 4 GHz from the open and short results and reports √(L/C) (48.7 Ω) and the phase delay (28.75 ps).

## Supply network

**Stray figures from the impedance deck.** The first `pdn_z` deck printed its `meas` results, and signoff read them as figures (a `fres_hz` and a doubled `zmax_ohm`). The figures are now taken from vector functions and only the three figure lines are echoed.

**Little margin at ff.** With 0.4 Ω of array resistance at ff (rscale 0.8), below the 0.5 Ω that 40 pH and 160 pF need for critical damping, the peak |Z| is 0.757 Ω against 0.8 Ω. The array stays at 0.50 Ω nominal, in the middle of its 0.45 to 0.55 Ω range.

**Bounce transient stopped at ff.** Started from an operating point, the `pdn` transient stopped with "timestep too small" on the die node at the first strobe edge at ff, even with an ideal supply. It starts with `uic` and 100 ps supply ramps, as the lane does. A looser trtol of 25 or a charge tolerance of 1e-13 broke it again at tt or ff, and trtol 10 cut 20% of the time points and moved no figure by more than 0.05 mV, so that was kept.

**Bounce bench over its CPU time.** The first cut (140 UI with 4 UI gaps, 24 UI PRBS stretches) took 160 to 225 CPU s a corner, because the 356 devices need 45 to 55 time points a UI. Packing 116 UI with 3 UI gaps and trtol 10 gives 118 to 134 s, of which the driver bench's edge current takes about 37 s. Packing moves no sequence's figure by more than 0.04 mV.

**PRBS stretch below the whole period.** The 12 UI stretch of the PRBS that superposition ranks worst reads 1.1 mV below the whole PRBS7 period on transistors at tt (18.57 against 19.68 mV, a one-off run), because the period's extremes lie further apart. The bench prints the whole period's estimate beside it. The PRBS byte is not the worst DBI-on sequence at any corner.

**Search missed the alternation.** The first search found 27.450 mV at ff against 27.473 mV for the alternation of the 4 UI and 5 UI patterns. The alternation is now one of the search's starting sequences. Superposition and transistors differ by −2.3 to +4.1 mV, so the searched sequence can come out about 0.3 mV under a runner-up on transistors.

## Driver

**Negative dead time.** The first predriver cut gave a pull-down dead time of −2.1 ps at tt. The 1-fin NOR pull-down was too slow, so the pull-up gate turned off after the pull-down gate turned on. The fast-edge devices of the NOR and NAND went to 2 fins and the final stages were skewed harder, which gives 3.6 to 9.1 ps over the corners (`driver` bench).

**Rise minus fall delay of +3.2 ps at ss.** With a 48-fin lvt pull-up the segment was 72 Ω up against 66 Ω down at ss, because the lvt PMOS loses more strength than the lvt NMOS there, and the rising pad plateau sat lower under the reflection. The pull-up became a 43-fin slvt device, which tracks the NMOS more closely, and the skew is now within 1.2 ps at every corner.

**Predriver input capacitance too high.** Six 2-fin input inverters loaded the final mux with 3.0 fF at mid-swing. They went to 1 fin (1.48 fF), and the falling-input path that this slowed by about 1 ps was re-centred with the final gate drivers.

**Control-block pitfalls in the driver deck.** Vectors made with `let` vanish after a new `op` or `linearize` plot, `<` inside `if` is read as a redirect, and a failed `meas` keeps its old value. Values are carried in `set` variables, comparisons use `lt` and `gt`, and each measure is preset to a sentinel and checked.

## Samplers and receive slice

**Sampler bench input repeated wrongly.** The input source repeated every 452.5 ps instead of 500 ps, because its table lacked an end point, so the sampler saw full-swing inputs and resolved in about 10 ps. A point at 500 ps was added.

**Slice bench clkb equal to clk.** The first slice run gave 0 errors at tt and 13 at ss, all on the even words. The clkb source had a 115 ps delay, so after its first edge it rose with clk instead of 125 ps later, and the retime flop of S0 sampled while S0 was still resolving. The source delay is now 240 ps, and the check fails unless the clk and clkb edges are one UI apart.

**Vref output resistance too high.** With a 4.8 kΩ ladder and 8-fin gates the output resistance was 2.55 kΩ at tt, mostly from the select gates, which are weak at mid-rail. 16-fin and 24-fin slvt gates and a 3.6 kΩ ladder give 1.5 kΩ at tt and 1.95 kΩ at ss (`vref` bench).

**Mismatch decisions read too early.** The first `sampler_mc` search read q and qb 35 ps after the clock edge, where the NAND latch of the output was still flipping for inputs within 0.05 mV of threshold, because it needs up to 40 ps to flip from the opposite state. Decisions are read at 75 ps and rerun to 130 ps when the pair is still near mid-supply.

**Operating point dearer than the transient.** Each search step took 290 to 370 operating-point iterations, because the sampler latch and the flops' latches are bistable. A `.nodeset` on every external node for each history brings it to 4 and halves the bench's CPU time. `reset` clears altered instance parameters, so delvtrand is applied again after each reset.

**Search crawling at ss.** The regula falsi on the early output difference used a threshold level that is −10 to −18 mV, not zero, and at ss the slope is 14 times lower than at tt, so the search hit its step cap. The level is learned from the previous seed with a second reading at 14 ps, and the slope is halved whenever a step falls short.

**Systematic offset of the sampler.** With no mismatch the thresholds are 12.3 mV after a 0 and 2.75 mV after a 1 at tt, a centre of 7.5 mV, against the 1.25 mV that the model deck found at ss with the pad's ESD. No row gates it and Vref training absorbs it. The likely cause, not yet tested, is the input device's gate charge carried by the 50 Ω input while Vref sits on 3 pF.

**Offset search stopped at ff.** With the offset rows held at every corner, `sampler_mc` at ff stopped on seed 21, whose threshold after a 0 lies between 27.7 and 40 mV, because the search gave up when a probe reached its 40 mV limit. The threshold after a 0 sits 9 to 14 mV above the one after a 1 at ff (the latch's history, design review M3). The limit is now 80 mV, and the bench gives 5.84 mV of offset sigma at ff, 5.81 at ss and 5.72 at tt, the last as before (`signoff sim signoff/kradex.toml sampler_mc` at each corner, 64 seeds).

**Threshold following the last decision.** The NAND set-reset latch sat on outm and outp. Its input NMOS had its source at ground after a 0 and floating after a 1, so each StrongARM output saw a load that depended on the latch's state (design review M3). Over the 64 seeds `sampler_mc` at tt gave 9.09 to 10.13 mV between the threshold after a 0 and the one after a 1 (commit 4600b87). Inverters of 3+3 fins into a NOR latch took the hysteresis to 0.14 mV at tt, 0.15 mV at ss and 0.11 mV at ff (commit 0af0b49), but the sampler's resolution at ss went from 20.10 to 36.71 ps, and from 22.49 to 43.26 ps with doubled wire loads (`sampler` at ss). The balanced inverter switches only at mid-rail, and q then rises after qb has fallen, through a two-high PMOS stack (10.7 ps to outm at mid-rail, then 7.3, 8.8 and 10.0 ps). Each output now drives two inverters, a 2-fin N and 4-fin P one that trips early on the falling output and a 4-fin N and 2-fin P one whose falling edge sets the NAND latch through a single 4-fin PMOS. The first inverter keeps the 6-fin gate load the outputs had before, and its output is low whatever the latch holds. The sampler resolves 20 mV in 24.25 ps at ss and 28.43 ps with doubled wire loads (`sampler` at ss, commit bac4f0d). The hysteresis is 0.13 mV at tt, 0.16 mV at ss and 0.12 mV at ff, within the search's 0.2 mV bracket, and the offset sigma is 5.37, 5.49 and 5.43 mV (`sampler_mc` at each corner, 64 seeds). The mean threshold over the seeds fell from 6.88 to 2.76 mV at tt, so the latch was also part of the systematic offset. Vref under kickback stays within its rows at −0.76 mV at ss and −2.42 mV at ff, with spreads of 0.68 and 1.37 mV (`vref_kick`).

**Mismatch search lost on the strobe buffer's edge.** With the sampler clocked through rx_clkbuf on the lane's clk load, the clock at tt has 20 to 80% edges of 38 ps, and the tail turns on about 16 ps after the 50% point. The outp-outm differential read 9 ps after that point was −0.15 mV on every input level, so the regula falsi had no slope and each search took 5.2 steps. Reads are now timed from the moment the outputs' common mode falls to 90% of the supply. At ss 106 of 701 runs then needed the late rerun, and the fine slope there (about 0.024 V/mV) was below the 0.05 V/mV that the search would learn. A decision read 55 ps after that moment, with slopes learnt down to 0.01 V/mV, cut a 12-seed run at ss from 22.8 to 15.1 CPU s with no late reruns. The bench takes 63 CPU s at tt and ff and 85 at ss, against 33 to 34 with the ideal clock and the unbuffered latch.

**Mismatch deck stopped on the new buffer's node names.** Once the four-stage strobe buffer was merged, `sampler_mc` stopped at once at every corner, because its `.nodeset` named the old two-stage buffer's inner node, which no longer exists. The deck now sets the three inner nodes of the four-stage buffer, and gives 5.74 and 5.78 mV of offset sigma with 0.137 and 0.083 mV of hysteresis at ss and ff (commit 07e97c4).

**Resolution read on the output that moves first.** The sampler bench timed clk to the first of q or qb to rise. The NAND set-reset latch raised q straight from its buffer on a 1, but on a 0 it lowered q one NAND delay after qb rose, and the slice's first flops read q alone (design review N3). Read at q, with q loaded by two flops as S1's is, a 0 took 40.05 ps at ss and 51.18 ps at ss with doubled wire loads, where the old bench gave 28.1 and 35.4 ps (`signoff sim signoff/kradex.toml sampler --corner ss` on commit 553c8e3, which holds the new bench and the old sampler). The latch is replaced by output drivers that take both edges of q and qb straight from the buffers. A 4-fin PMOS on sbuf raises q, a 3-fin NMOS on rinv lowers it, qb is the mirror, and 1-fin cross-coupled inverters hold the decision while both sides precharge. Clk to q is now 28.36 ps at ss and 35.62 ps with doubled wire loads, worst of q rising, q falling and the later of q and qb (same command on commit 1afa7b2). At 20 mV the common-mode dip of both StrongARM outputs moves a held output by at most 45 mV at ss, well inside the quarter of VDD that the bench counts as a hold failure.

## Serialiser

**Final mux over budget at ss.** The first tx_mux2 was lvt with 3-fin stacks and a 4-fin output, and took 21.1 ps at ss into six predriver inputs against 20 ps. The falling output, set through the p-side select stack, was the slow edge. The mux became slvt with 4-fin stacks and a 5-fin output, which gives 14.1 ps at ss (`serialiser` bench).

**Every bit reported as an error.** In a `.control` block, `>` and `<` redirect output, so `let got = ybit > vth` wrote a file and the check saw 64 errors in 64 bits. The comparisons now use `gt` and `lt`.

**Good run reported as failed.** A measure-failed marker of −1 caught a low bit that sampled at −20 µV. The marker is now 99, checked with `gt 10`.

## Strobe receive path

**Uneven first coarse step.** A NAND4 and NOR2 select tree put each tap at a different stack position, so the step from tap 0 to tap 1 was about 2.5 ps larger than the rest at tt. Each tap now drives a shared node through its own pass gate.

**Fine loads that shrank on one edge.** Fine loads made by switching the source and drain of a MOS capacitor accumulate when off, so the complement edge's step fell as units were added (1.4 ps against 3.0 ps at ss) and ff went non-monotonic by −6 ps. Each unit is now a pass gate to an NMOS and PMOS gate load, the same structure as the taps, so the steps track the taps over corners (design review R9).

**History-dependent delay.** Off fine units floated and moved the delay by 0.8 ps with the code history. Each unit has an NMOS pull-down while off.

**Strobe buffer too weak.** With 12 fins rx_clkbuf swung only 0.03 to 0.61 V at 4 GHz into 63 fF. It is now 8 fins then 32 fins.

**Divider stuck.** The AOI22 pull-up network of the divider's toggle logic was miswired, so the XOR output stuck high and ck1 never toggled. The network was rewired as (q1 ∥ q2) in series with (q1b ∥ q2b).

**Reset passing through the synchroniser.** The first synchroniser flop had its input tied to vdd, so its master held 1 during reset and a release while ck was high passed straight through, one edge early. Its input is now rst_n (`rx_div` bench, three start states, phase errors 0 at every corner).

**Operating point of the strobe receiver.** The self-biased receiver's bias nodes ran away at ff in the operating point on some codes, and gmin stepping took 10 s a run. The `dly` bench first used source stepping, 10 GΩ shunts and node sets on the bias nodes. It now starts from zero with its supply ramped (`uic`) and KLU, in one transient for the whole sweep, with a slot per code that scales with wscale and a check that each edge lies in its own slot.

**Drift runs repeated a corner.** At ss the 105 °C drift run and at ff the 0 °C run repeated the corner's own run, and every drift run simulated 2.0 ns although the fifth pulse is out by about 1.7 ns. A repeated condition now takes the earlier result, and each run stops after its fifth pulse. The drift part fell from 79 to 103 s to 63 to 75 s a run, and `dly_table.txt` and every printed figure stayed identical at tt, ss, ff and ss with wscale = 2. The sweep itself is at its floor: the 2 ps step limit binds throughout (35,675 time points at every corner, none rejected), 92% of the time goes into about 560 BSIM-CMG devices at 3.5 Newton iterations a point, and a slot shorter than 425 ps would change the phase of every later code change against the strobe.

**Fine step over 5 ps with doubled wire loads.** At ss with wscale = 2 the largest step was 5.85 ps on the first line and 6.98 ps after the retimed select, on the rising edge at every coarse boundary. All fine loads sat on one node, which could not settle within a 125 ps half period there (52 ps 20 to 80% rise at code 7, 30 mV short of the rail), so the rising fine steps shrank to 2.1 ps and the eight of them summed to 25.7 ps against a 32.2 ps tap. Attempts on the one-node stage: a 2-fin fine driver NMOS made the boundary step −4.6 ps, and a 4-fin PMOS made the falling boundary step 9.8 ps. Splitting the loads over two inverter nodes with 3-fin drivers gave a −1.45 ps boundary step. The kept fix puts four pass gates on each of two nodes, driven by 4/4 and 3/4 fins, with 3+3-fin unit loads, so every output edge passes one node rising and the other falling. The largest step at ss with wscale = 2 is 4.61 ps.

**First coarse step long with doubled wire loads.** With the fine stage split, the sweep at ss with wscale = 2 still gave 5.57 ps at index 7 to 8 on the falling edge. Tap 0 carried two wire loads, one at the top level and one inside its tap, so its step was 1.8 ps longer than the others. A heavier and a lighter input buffer moved it by +0.25 and −0.1 ps. The extra load was removed, which brought the step within 0.2 ps of the other taps.

**Strobe buffer too weak for its net.** In the lane at ss with doubled wire loads the strobe at the samplers swung 38 to 532 mV with 20-80% edges of 102 ps (of VDD), because the two-stage buffer of 8 and 32 fins drives about 145 fF of route, slices, samplers and divider. A four-stage chain that kept 32 fins at its output was no faster (100/74 ps in a bench of the buffer on the lane's net), because the output stage sets the edge. A taper of 8, 20, 64 and 160 fins gave 21/16 ps rail to rail in the lane there, with 0 errors and the sampler resolving 20 mV in 29.5 ps on that clock. With the sharper buffer the model's sampler deck read its polarity at 1000 ps, after the fourth decision at ff, and every search ran to its limit. It now reads the polarity at 900 ps, and the model trains at ff and ss (margins of 0.806 and 0.498 UI, commit ba65fe7). The taper is merged. The sampler bench now clocks its sampler through a copy of the delay line's last two inverters and rx_clkbuf into the lane's clock net with the byte divider on it. On that bench (commit ba65fe7) the strobe at the sampler has 20-80% edges of 8.5, 13.7 and 5.7 ps at tt, ss and ff and 21.4 ps at ss with wscale = 2, swings at least 102% of VDD, and the sampler resolves 20 mV in 17.0, 23.9, 13.9 and 29.4 ps. The lane at ss with wscale = 2 on the unskewed taper (commit e6aa938) gave 21.45 ps edges, a 677.7 mV swing, 39.7 ps from sampler clock to output and 0 errors.

**Kickback over 3 mV at ff with the sharp strobe.** With the four-stage taper `vref_kick` gave −3.55 mV at ff (code 63), against −2.43 mV with the old two-stage buffer in the same deck, and −2.31 mV at tt and −1.33 mV at ss. A falling strobe resets the partner sampler, which then returns its kickback charge to Vref. With the old buffer the partner's clock passed 0.55 V 1.8 ps before the evaluating clock reached 0.25 V, and with the sharp taper only 0.16 ps before, so nothing offset the draw in the first 15 ps. Skewing the inner stages to 24/16 and 56/72 fins (NMOS/PMOS) made the falling output lead by 2.7 ps, but the deck found no operating point at ff. Stages of 22/18 and 56/72 fins lead by 1.6 ps and give −2.36 mV at ff, −0.86 mV at ss and −1.56 mV at tt (commit ba65fe7), with the strobe edges within 0.1 ps of the unskewed taper.

**Delay line steps over mismatch.** With a threshold draw on each device, the 1-fin taps and pass gates gave a coarse-boundary step sigma of about 2.6 ps at ss, and every seed stepped more than 5 ps. A first resize with taps and pass gates of 24 fins and fine loads of 28 fins (not kept) gave a pooled boundary step of 2.67 ps with a sigma of 0.55 ps at ss over 8 seeds, but a worst step of 5.01 ps. Its mismatch run read a 750 ps coarse slot without the skip pulse and a 120 ps fine settle, which differed from a full sweep of the same seed by 1.74 ps. The committed line keeps 24-fin taps and pass gates, with NMOS gate loads of 134 fins on each tap node and 192 on each inner node, an input taper of 1, 3, 8 and 24 fins, 6-fin enable buffers and the fine stage eight times wider with 32-fin unit loads. The `dly_mc` bench flattens the line with its own draw on each of its 568 devices and reads each code as the `dly` bench does, skip pulse included. At ss over 8 seeds the pooled boundary step is 2.738 ps with a sigma of 0.498 ps (mean − 4σ 0.746 ps, mean + 4σ 4.730 ps), the worst step 4.140 ps and no step of 0 ps or less. At ff the pooled step is 2.536 ps with a sigma of 0.264 ps (1.481 to 3.591 ps at ±4σ), the worst step 3.398 ps and none of 0 ps or less (`dly_mc` at ss and ff, commit 5a4d571).

**Wide taps faster than the fine full scale.** The 24-fin taps without loads gave 7.30 ps a tap at ss and 4.82 ps at ff against fine steps of 2.13 and 1.37 ps, so the line went non-monotonic by −8.22 ps at ss and −5.24 ps at ff, and the range at ff was 81.4 ps (`dly` at ss and ff, wscale 1). Gate loads were tried in a short deck of the tap chain at ss: an NMOS on the tap node with a PMOS on the inner node gave 15.9 ps rising and 17.8 ps falling, the reverse pair 17.4 and 15.8 ps, and NMOS gates on both nodes 16.4 and 16.2 ps. With 104 and 152 fins the boundary step of the first mismatch seed averaged 1.45 ps, too close to zero for a sigma near 0.5 ps. With 114 and 164 fins every `dly` row was met (range 217.2, 274.6 and 185.6 ps at tt, ss and ff, largest step 2.736 ps at ss with wscale = 2, commit a1b2305) and `dly_mc` at ss gave a boundary step of 2.190 ps with a sigma of 0.499 ps, mean + 4σ 4.188 ps and a worst step of 3.431 ps over 8 seeds (1,077 CPU s).

**Range short of the skew cases at ff.** With that line the logic bench failed one check at ff: at 78.1 ps of skew both repeats of the eye were cut by an end of the 185.6 ps range, training took the lower one, and its visible run kept only 30.4 ps to the eye centre against 37.5 ps (`logic`, model parameters of commit a1b2305). A window of 0.6 UI is seen with 0.3 UI each side only when the range reaches 200 ps. The tap loads went to 134 and 192 fins and the fine unit loads to 32 fins, about 12% more delay for both, which gives 204.4 ps at ff, a largest step of 3.102 ps and a smallest of 1.82 ps at ss and 1.11 ps at ff, 238.7 ps, 2.863 ps and 1.44 ps at tt, and a largest step of 2.88 ps at ss with wscale = 2 (`dly`, commit 5a4d571, 457 to 609 CPU s a run). The logic bench then has no failed check and one listed miss (commit 1ac0a25, 79 CPU s), and the model trains at tt, ff, ss and ss with wscale = 2 with margins of 0.756, 0.794, 0.54 and 0.466 UI.

**Fine jump read too early in the mismatch run.** The mismatch run reaches code 8c + 7 from 8c in one fine change, where the `dly` sweep takes single steps. Read after the sweep's 170 ps settle, those codes differed from a full sweep of the same seed by up to 0.51 ps on one edge or the other, while every coarse code agreed within 0.003 ps (seed 4 at ss, commit a1b2305 line). The jump is now read one strobe period later, which brings the largest difference to 0.227 ps (code 119, falling edge) and most codes within 0.1 ps (`make dly-mc-compare`, seed 4 at ss, commit 5a4d571, 628 CPU s). That is still above the 0.1 ps that the short sequence must hold.

**Switching deck aborted at ff.** On the resized line with the strobe loaded by nine slices, `dly_switch` at ff stopped at 3.24 ns with a time step too small on the strobe receiver's tail node (18 CPU s), while at ss it gave no runt and no slip, with a shortest pulse of 71.0 ps (commit 5a4d571, 119 CPU s). The deck runs at a 4 ps step limit with KLU. On the merged line and buffer it stopped at 2.74 ns, and with a route load on each code input, a 2 ps step limit or gear integration it stopped at 3.24 ns every time, so the step limit was not the cause. A 1 TΩ shunt on every node (`rshunt`) together with a 2 ps step limit lets it through: 0 runts and 0 slips at tt, ss and ff, with shortest pulses of 93.8, 85.6 and 98.2 ps (`dly_switch` at each corner after the sign-off run of commit 8c11868). That sign-off run had the shunt with the 4 ps limit and stopped at ff at 0.31 ns, and the shunt with gear integration, a 10 GΩ shunt or a smaller gmin stopped the same way. The node that loses its conductance has not been named.

**Fine bits that switched before the tap.** The fine code pins switched the fine loads directly, while the coarse bits passed the register clocked by the selected tap and switched a low phase later, so across a coarse boundary the line ran for one pulse at index 8c going up or 8c + 15 going down: one rising and one falling edge came 16.5 to 18 ps the wrong way at ss (design review N1). The fine bits now pass the same register, are decoded from the Gray code of the index and are released by latches that open while the selected tap is low. The first release path, 1-fin exclusive-OR gates behind a 1-fin clock buffer and a latch with three buffer stages, moved the unit enables 221 ps after the mux rise at ss with wscale = 2, only 9 ps before the next rise on a downward boundary (48 to 47), and that edge came 15.4 ps early (245.0 ps against 260.4 and 261.9 ps, in a scratch deck of the line that is not committed). Wider clock stages, 2-fin exclusive-OR gates, a 2-fin release latch and off units that hold their load at the level of their node in the low phase (high on fine1, low on fine2), so that a late enable shares no charge, brought the enables to 187 to 198 ps after the rise and that edge to 261.2 ps, inside the span.

**Mismatch run over its CPU target.** The `dly_mc` bench must read every coarse boundary on both edges with the `dly` bench's slots (1000 ps for a coarse change with its skip pulse, 425 ps for a fine step and 675 ps for the fine jump), so each seed is a 29.9 ns transient of the line from code 0 to 7 and then codes 8c and 8c + 7. It took 1,568 CPU s at ss and 1,625 CPU s at ff for 8 seeds each, three runs side by side (commit 5a4d571), against a target of 900 CPU s for both corners together. The fine steps are read on tap 0 only, and the fine span (8c to 8c + 7) on every tap, because each further fine code costs a 425 ps slot. Two cheaper runs were tried on two seeds at ss (commit 0fdcca4, 372 CPU s as committed). A 4 ps step limit took 218 CPU s but moved the pooled boundary step from 2.71 to 3.04 ps and its mean + 4 sigma from 4.70 to 5.26 ps, so the step limit stays at 2 ps. A 650 ps coarse slot instead of 900 ps stopped the run at code 8, whose output edge came after the next code change. The bench is left at 8 seeds with the dly bench's slots and is listed in the pending file.

**Switching deck unsettled with doubled wire loads.** The `dly_switch` deck takes the settled delay of each index from the last two output edges of each kind before the next change, and stops with no figures when they differ by more than 0.5 ps. With a change every four strobe periods and a sixteenth, its run at ss with wscale = 2 stopped on four reference edges (`signoff sim signoff/kradex.toml dly_switch --corner ss` on commit 973afef, 553 CPU s). After a coarse change the first rising output edge from the new tap lay 0.51 to 0.59 ps from the next one, and the new delay reaches the output up to about 2.8 strobe periods after the change, so only two edges of the new index fit in the slot. With doubled wire loads each change now gets one strobe period more, and every reference edge settles (the same command with `--at wscale=2` on commit 140ba66, 631 CPU s).

**Code writes moving the edges in flight.** With the fine bits registered beside the coarse ones, the pins carry the Gray code of the index, and a code moves the output from the rising edge after the one that takes it, so the mismatch run can change code every strobe period. Each attempt below was compared with the same codes held three periods, on the nominal line (commit 3c4cd0d and earlier). Written at a fixed phase from a guessed tap delay (80 ps plus 16 ps a tap), the delays were up to 0.11 ps off at ss and 0.085 ps at ff. Written 60 ps before the register clock edge that takes each code, with the clock timed on every tap by a short nominal run, they were up to 0.21 ps off at ff, and a held code read 0.1 to 0.2 ps differently in the period of the next write. The cause was the time step, not the circuit: the two corners of a write's ramp are breakpoints, and they re-phase the 2 ps steps of every edge then in flight. Each write now starts and ends on the corners of the input sources' own edges (30 ps ramps), so it adds no breakpoint, and every held period then agrees within 0.006 ps at ff. A step limit of 2.5 or 3 ps instead moved the delays at ss by up to 0.8 and 1.7 ps, so the limit stays at 2 ps. A write that ended 15 ps before its clock edge was taken a period late on one seed at ss, so a write now ends 40 ps or more before it.

**First rising edge after a tap change.** At ss the first rising edge from a newly taken tap comes 0.02 to 0.10 ps early, while the falling edge and every edge at ff agree within 0.01 ps with later periods (nominal line, commit 3c4cd0d). A coarse code therefore owns two strobe periods in the mismatch run and a fine code one. With that sequence seed 4 at ss differs from a full sweep, every code held three periods, by at most 0.0046 ps in delay and 0.0053 ps in boundary step (`make dly-mc-compare`, commit 71a1e52, 792 CPU s).

**Mismatch run still over its CPU target.** On the registered fine bits `dly_mc` runs 37 codes in 51 strobe periods after a 1.25 ns settle, a 14.8 ns transient a seed, plus a 2 ns nominal run that times the register clock. It took 845 CPU s at ss and 904 CPU s at ff, each run alone (`signoff sim signoff/kradex.toml dly_mc --corner ss`, and `--corner ff`, commit 71a1e52), against 1,568 and 1,625 CPU s on commit 5a4d571 and a target of 1,200 CPU s for both corners in a two-core sign-off run. The registered fine bits add 186 devices to the line (754 against 568), which costs about 6.5 CPU s for each ns of transient, and the 2 ps step limit and 8 seeds are kept. One period for every code would bring a seed to 11.2 ns (about 590 CPU s a corner) but moves coarse codes by up to 0.10 ps at ss. The CPU target stays open in the pending file.

**Skew between the sampling phases over mismatch.** With its own threshold draw on every device of the strobe receiver, the delay line and both strobe buffers, `dly_mc` pools the skew between the phases (strobeb's edge less strobe's, less 125 ps, on rising and falling edges at every trainable code) to a mean of −3.85 ps with a sigma of 2.56 ps at ss, so that mean − 4σ is −14.10 ps, and to −2.45 ps with 2.17 ps at ff (−11.12 ps), against 6.2 ps (commit 71a1e52, runs above). Each seed's rising skew spans 1.9 to 3.6 ps over the trainable codes at ss and 5.1 to 7.7 ps at ff. The nominal line shows two terms. The complement path through the pass gate is faster than the inverter path by 3.2 ps at ss and 2.0 ps at ff on fine code 0, and by 1.0 to 1.5 ps more on fine code 7, whose slower fine2 edges the two paths follow differently. And a tap's rising and falling delays differ by 0.25 ps at ss and 0.44 ps at ff, so the duty of fine2 drifts along the chain. That term goes from +1.7 to −2.1 ps at ss and from +2.2 to −4.4 ps at ff between tap 0 and tap 15, and it adds to the rising skew and takes from the falling one. Draws on subsets of the devices, in a study outside the bench that ran its functions of commit d410fb5 on 4 seeds at ss and codes 0, 7, 8, 47 and 79, change the rising skew by 1.69 ps rms through the line's input stages (1, 3, 8 and 24 fins), 1.41 ps through the rest of the line outside the phase split, 0.93 ps through the receiver, 0.68 ps through the phase split and 0.17 ps through the buffers, and 2.08 ps with every draw. Nearly all of it is a duty error that enters the rising and falling skews with opposite signs, and a phase split passes the duty error of its single-ended input to the rising skew whatever its design. A cross-coupled pair of 4-fin inverters between out and outb, tried in the phase split, moved the nominal mean from −3.90 to −1.62 ps on those draws but left the sigma at 3.11 ps (figure 14.06 against 15.69 ps), and shifted the boundary step of tap 0 by −1.2 ps on the falling edge, so it was not kept. The fix lies before the split. Equal gate loads of 163 fins on both nodes of each tap, tried on the nominal line in the same way, cut the drift to 0.06 ps a tap at ss and 0.02 ps at ff, with the span from code 0 to code 120 at 288.2 against 289.2 ps at ss and 197.8 against 200.6 ps at ff. Wider input stages in the line and wider restore and output stages in the receiver would shrink the mismatch term, but the taps, mux and fine stage alone give 1.41 ps rms, so four sigma of it stays near 6 ps. Two phases whose edges come from one single-ended strobe therefore need a duty corrector before the split, or a line that carries both phases. None of these is made yet, and the row is listed in the pending file.

**Switching deck's excursion set by its code writes.** The `dly_switch` deck gave an excursion of 0.202 ps at ss and 0.421 ps at ff (`signoff sim signoff/kradex.toml dly_switch --corner ss`, and `--corner ff`, commit 933aca1). At ff the strobe edge that was in flight when a code pin moved came 0.2 to 0.4 ps early on every change, whichever way the index went. The cause was the time step and not the line: each corner of a PWL write is a breakpoint that re-phases the 2 ps steps of the edges then in flight, as in the mismatch run. On the first six changes of the walk at ff, in scratch copies of the deck that are not committed, a 1 ps step limit brought the excursion from 0.342 to 0.067 ps, and the same ramps from behavioural sources, which set no breakpoint, brought it to 0.007 ps with every settled delay and latency unchanged to 0.01 ps. The code pins are now driven by behavioural sources, and the excursion is 0.010, 0.054 and 0.012 ps at tt, ss and ff and 0.311 ps at ss with doubled wire loads (the same command at each corner, commit 2a90191). The settled delays of every change agree with the old deck's within 0.04 ps and the latencies within 0.01 periods. The figure at ss with doubled wire loads is a real edge: the first rising edge from tap 3 on the step from 32 to 31 comes 0.31 ps past the new delay.

**Switching deck over its CPU target.** The walk of 64 changes took 537 to 631 CPU s a run alone against about 150, and about 740 and 804 CPU s at ss and ff beside other runs (commit 933aca1, runs above). The 2 ps step limit sets every time step outside the few after each pad edge (39,731 points over 67.1 ns at ss and at ff), so the cost follows the length of the walk. On the first six changes at ff a 2.5 ps limit took 8% less CPU but moved the delays by 0.6 ps and the excursion from 0.342 to 0.626 ps, a 3 ps limit stopped at 5.22 ns with a time step too small, and a run without KLU took 4% more CPU, so the limit and KLU stay. A change needs up to 2.8 strobe periods before its first moved edge and one settled edge after it. While the writes moved the edges in flight, that settled edge had to come before the next write, so a change took four periods and a sixteenth. With breakpoint-free writes the settled delay is read up to one period after the next write, because no output edge carries a change within one period of it, and a change takes three periods and a sixteenth (four with doubled wire loads), each write at its old instant in the strobe period. The walk is 51.35 ns (27,947 points) and 67.35 ns with doubled wire loads (36,651 points). It took 489, 461 and 477 CPU s at tt, ss and ff and 585 CPU s at ss with doubled wire loads (commit 2a90191, runs above), with the machine at a load of about six against about thirteen for the runs of commit 933aca1, so the time points are the fairer measure: 30% fewer, and a transient 19% shorter with doubled wire loads (67.35 against 83.1 ns). At about 14 ms a point alone, 150 CPU s holds about 20 changes of three periods, so the walk's 64 changes cannot reach it at the 2 ps limit, and the target stays open.

**Sweep slots longer than the register needs.** The `dly` sweep wrote every index at one fixed phase with 20 ps ramps of its own, 500 ps apart and 250 ps more before a coarse index (each 125 ps longer with wscale = 2), and read it on the second mux rise after the change. That made a 69.5 ns transient, and with the drift runs it took 727 CPU s at ss and 817 CPU s at ss with wscale = 2 on a machine shared with other runs (`signoff sim signoff/kradex.toml dly --corner ss` on commit 933aca1). A 2 ns run at index 0 now times the register clock on every tap, and each index is written on the last ramp of the input sources that ends 40 ps (60 ps with wscale = 2) or more before the edge that takes it, so that a write adds no breakpoint. The index is read on the output edges of the mux rise that takes the next index, and every take is checked against the registered bit that it moves. A fine index then owns one strobe period and a coarse index two, and the sweep at ss is 37.6 ns. The same command on commit e0309f7, whose deck the present one repeats, took 355 CPU s at ss and 364 CPU s at ss with wscale = 2, with the range, the smallest step and every drift figure as before and the largest step at 3.005 against 2.974 ps (3.04 against 3.09 ps with wscale = 2). No index moved by more than 0.13 ps at ss and 0.153 ps at tt, within the 0.2 ps that trapezoidal integration at a 2 ps step leaves against a 1 ps run. The largest step moved most at tt, from 2.912 to 2.789 ps, on the falling step into index 8 (`signoff sim signoff/kradex.toml dly --corner tt --at wscale=1` on commit 6cce933, 357 CPU s, against the deck of commit 933aca1 run by ngspice on the same run deck, 590 CPU s), and at ff it is 2.708 against 2.57 ps. Two other schedules were tried at ss with wscale = 2. With one period for a coarse index too, the first rising edge from the newly taken tap came 0.03 to 0.51 ps early, and the smallest step fell from 1.35 to 0.90 ps. With a second period for an index that moves Gray bit 2 (8c + 4), its rising delay on an odd tap came 0.08 to 0.43 ps earlier than on the first edge after the take, which the earlier and the present sweep both read, and the largest step (123 to 124) fell from 3.04 to 2.74 ps. That edge is therefore still settling one period after the take, and the largest step with doubled wire loads reads about 0.4 ps high. The sweep keeps the first edge, as before.

**Looser solver tolerances.** At the binding 2 ps step the cost of a run is set by the Newton iterations a time point (3.66 on the line). On a 2.4 ns run of the `dly` deck at index 0 at ss, reltol = 2e-3, vntol = 1e-5 and abstol = 1e-9 alone took 1.8%, 3.2% and 0% of the iterations off, and reltol = 3e-3 with vntol = 1e-4 and abstol = 1e-9 took 15% off. On the whole sweep at ss with wscale = 2 that set moved the delays by up to 0.19 ps, growing along the line, the range by 0.16 ps and the change from 0 to 105 °C by 0.09 ps, so `dly` keeps the default tolerances. In `dly_mc`, whose figures are steps and skews, the set moved every pooled figure by 0.06 ps or less (phase skew 14.05 against 14.10 ps at ss and 11.11 against 11.13 ps at ff, worst step 3.87 against 3.85 ps and 3.11 against 3.09 ps), so the mismatch run uses it. On the shared machine that run took 786 against 1,090 CPU s at ss and 916 against 1,016 CPU s at ff (`signoff sim signoff/kradex.toml dly_mc --corner ss`, and `--corner ff`, commit 0b6301b against 933aca1), and the machine's load widens that spread both ways. With the looser tolerances the short sequence of seed 4 at ss lies within 0.036 ps of a full sweep in delay and in boundary step, against 0.0046 ps before (`make dly-mc-compare` on commit a426b41, 746 CPU s).

**Looser tolerances on both delay line decks.** The tolerances of the mismatch run (reltol = 3e-3, vntol = 1e-4 and abstol = 1e-9) were tried again on the `dly` and `dly_switch` decks, each try beside the present deck on its own core. A change was to be kept only if it moved no printed figure by more than 0.05 ps, left every count and index equal and saved 10% of the CPU at tt, ss, ff and ss with wscale = 2. On `dly` at ss with wscale = 2 it took 231 against 280 CPU s, but it moved the range from 307.99 to 307.83 ps, the 0 °C delay at the drift index from 311.41 to 311.25 ps and the change from 0 to 105 °C from 25.026 to 25.117 ps, and single indices by up to 0.19 ps, as the note above found. The sweep therefore keeps the default tolerances, and its other corners were not run. On `dly_switch` at ss with wscale = 2 it took 378 against 457 CPU s at the same 36,651 time points, with the shortest pulse at 115.96 against 115.94 ps, the excursion at 0.316 against 0.311 ps, the latency at 2.73 periods and every count unchanged. At ff it saved only 9% (about 353 against 388 CPU s, read from a run that also did ff with wscale = 2, 800 against 870 CPU s for both), the excursion rose from 0.012 to 0.048 ps, the worst change moved from 95 to 96 to 111 to 112, and the settled delays moved by up to 0.12 ps. The switching deck keeps the default tolerances too, and tt and ss were not run. The runs were `signoff sim signoff/kradex.toml dly --corner ss --at wscale=2`, the same for `dly_switch`, and `signoff sim signoff/kradex.toml dly_switch --corner ff`, on commit fd588d0 and on that commit with the tolerances added.

**Longer step limits on the switching deck.** With the code pins on breakpoint-free behavioural sources, 2.5 and 3 ps step limits were tried again on `dly_switch` at ff, under the same rule as the note above. At 2.5 ps the run finished at 23,018 time points against 27,947 and took 327 CPU s against about 388 CPU s, but the excursion rose from 0.012 to 0.111 ps, the shortest pulse moved from 117.46 to 117.34 ps, the latency from 2.68 to 2.69 periods and the worst change from 95 to 96 to 39 to 40, and the settled delays moved by up to 1.55 ps. At 3 ps the run stopped at 4.47 ns with a time step too small on dqs_t (26 CPU s). The deck keeps the 2 ps limit, and the other corners were not run. The runs were `signoff sim signoff/kradex.toml dly_switch --corner ff --at wscale=1` on commit fd588d0 with the step limit changed.

## Lane

**Lane run killed at its time-out.** The first lane run at tt took longer than the bench's 30 minutes and was stopped with no figures. The lane holds about 2,000 BSIM-CMG devices, and at a 1 to 2 ps step each device evaluation costs about 10 µs, so 27 ns of lane took about 40 minutes with other runs beside it. The run was shortened to 23 words (25 ns, still 33 settling bits and 128 compared bits), the bench time-out raised to 60 minutes, and the byte's current sources were put on the clock sources' own breakpoints (below).

**Current sources forcing extra time steps.** The other eight lines' supply currents were first written as PWL tables on a 2 ps grid, and later on a 12.5 ps grid. Every PWL point is a breakpoint, and ngspice cuts the step after each one, so the transient took about 22,700 points for 25 ns against 12,500 at the 2 ps step limit. The currents are now averaged onto the bench clocks' breakpoints (every 62.5 ps and 20 ps after), which keeps each edge's charge and adds no breakpoints, and the word and aggressor sources start on the same grid. A 10.5 ns lane run went from about 18 to 14.5 minutes.

**Large time steps abort the transient.** With a maximum step of 5 or 10 ps the transient stopped with "timestep too small" at a word input of the retiming rank, where a 300 Ω source meets a pass-gate flop input. The maximum step stays at 2 ps, which ran clean and, over the first 3 ns of the transmit side, moved the far-end pad by at most 5.5 mV and the serialiser output by at most 14 mV against a 1 ps step.

**No operating point at ff.** In the first sign-off run the lane's operating point failed at ff: gmin stepping and source stepping both failed on internal nodes of the delay line and a clock buffer, and the transient stopped before its first point. The byte holds latches, a self-biased strobe receiver and fine loads that float behind off pass gates, so its DC solution is poorly conditioned. The lane now skips the operating point (`uic`) and ramps every supply from zero over 100 ps, 100 ps before the first bench clock edge. The divider's reset and the 33 settling bits come long after the ramp, and the tt figures came out the same as before.

**Current source past the end of the run.** A short lane run stopped in the stimulus writer, because an edge late in the pattern fell beyond the last current sample. Edges past the end of the run are now skipped.

**Strobe runts on a coarse code change.** The coarse select was decoded from the Gray field straight into the tap pass gates, so a code that changed while the old or the new tap was high cut or stretched a strobe pulse (design review R3 and S4). The coarse bits are now taken into a register clocked by the selected tap itself, and each tap has a select latch that drops the tap only while it is low and takes it only while it and its neighbour are low. The `dly_switch` deck steps the index by one across every coarse boundary, both ways, at 4 GHz, and counts no runt and no divider slip at tt, ss and ff.

**Falling edge faster than rising at ss with doubled wire loads.** After the retimed select went in, the model found the falling fine steps at ss with wscale = 2 going 6.3, 0.02 and −1.95 ps, and the falling insertion delay 54 to 66 ps shorter than the rising one (44 to 58 ps on the earlier line). The fine units that connect while the fine node is high share their charge with it. The model's both-edge table carries the gap, and the timing margin at 1e-12 is 0 there, a stretch row. The split fine stage made the falling fine steps monotonic (3.4 to 5.5 ps), so the model trains there with no assertion, but the margin is still 0 UI with a rise-to-fall mismatch of 65 ps. The cause is now in the model's strobe deck. It drives one lone 125 ps pulse into each slot after rest, and that pulse is only 103 ps wide at the far end at ss with wscale = 2, where the lane's strobe toggles every UI and the dly sweep on a toggling train sees 3 to 13 ps. It also moved the model's mismatch at ss (wscale = 1) to −19.2 ps on the new line, where it was −9.3 ps. The deck now drives a continuous 4 GHz train through every slot and reads each slot's last edges, which brings the mismatch at the trained index to −11.2 ps at ss with wscale = 2 and −6.2 ps at ss, and the margin there from 0 to 0.374 UI.

**Lost edges at power-up on a toggling strobe.** The first four strobe edges after the supply ramp came through late or not at all, and tap 0's arrival jumped by 10 ps at the fifth edge, once the coarse select had loaded tap 0. The first slot of the train is 2250 ps long and serves as warm-up and as the chain's reference.

**Output unsettled after the coarse jump.** With a 1250 ps taps slot at ss with wscale = 2, the last two rising edges at index 120 differed by 2.51 ps, and the falling edges took one period more. The output spacing stays uneven for about three periods after the jump from tap 0 to tap 15, so the taps slot is 2000 ps long and is read on its fourth and fifth edges (0.02 ps apart). A slot whose last two edges differ by more than 0.5 ps fails the run.

**Toggling strobe deck over its CPU target.** The toggling train costs about 1.5 times as much per simulated picosecond as lone pulses at tt and ff, because truncation error and not the 2 ps limit sets the step, and the run is about 30% longer. The strobe decks take 29% to 77% more CPU time than before (150 against 116 s at tt, 190 against 107 s at ff). A 4 ps step limit moved delays by up to 2.3 ps at index 120 and saved nothing at ff, so the deck keeps 2 ps.

**Eye closed at ss with doubled wire loads.** With every wire load doubled the lane's far-end eye at ss is 245.8 mV and 0.581 UI with no errors in 128 bits, against 322.6 mV and 0.731 UI at wscale 1 and the specification's 300 mV and 0.6 UI. The doubled loads on the transmit side (the 10 fF pad route, the select and clock nets) slow the final mux, predriver and pad edges, which adds ISI and data-dependent jitter. The transmit path has not been resized for it yet, and the two stretch rows stay open.

**Driver dead time with doubled wire loads.** At ss with wscale = 2 the pull-up dead time is 10.06 ps, just over the project's own 3 to 10 ps, because the doubled gate-net loads slow the predriver's pull-up turn-on more than its pull-down turn-off. The rise-minus-fall skew stays at 0.15 ps there. It is listed in the pending file.

**Eye clipped at the end of its fold.** At ss with doubled wire loads the eye measure read 246.8 mV and 0.581 UI, because it folded every bit over a fixed 0 to 249 ps and returned the last sample where the passing span reached the end. The same waveform folded about the eye's own centre over 3 UI gives 294.99 mV and 0.7027 UI, and the model's errors against it fall from 35.3% and 36.0% to 13.18% and 12.46% (lane at ss with wscale 2 on commit f5f4bef, circuits of commit b14c6a2). The measure now folds about the centre over 3 UI and fails when a passing span touches either end. The statistical eye had the same latent fault without meeting it (its clean eye ends 35 ps before its window at ss with doubled wire loads), and now fails the same way.

## Vref under kickback

**Vref more than 3 mV off with 3 pF alone.** With about 3 pF of decoupling split across the byte, Vref at the decision instant was −4.0 mV at tt (code 63), −6.0 mV at ff and −2.8 mV at ss. The evaluating sampler draws charge from the line as its clock passes the tail threshold, and the partner sampler returns its charge only late in the falling edge of its own clock, about 15 ps later with 50 ps strobe edges, so Vref dips for about 25 ps around the decision. Three attempts at tt, code 63: 8-fin precharge devices (−3.6 mV), a PMOS tail precharge (−3.75 mV) and an lvt tail (−3.2 mV). An rvt tail gave −1.8 mV at tt but −4.4 mV at ff. The tail became an nmos_sram device, which gives −1.1 mV at tt, +0.5 mV at ss and −2.4 mV at ff (`vref_kick`), and costs sampler resolution (16.7 to 20.1 ps at ss against 50 ps). Without decoupling the kick is −66 mV with the old tail and +30 mV with the new one, so the 3 pF stays.

**No operating point in the kickback deck.** With both strobe phases starting low the operating point returned NaN on the sampler nodes. The deck drives complementary clocks and starts every line at 1.

**Slice deck failed with the Vref initial condition.** The `rx_slice` operating point failed once `.ic` held Vref. clkb now starts low, as it does after the divider reset.

## Logic

**Tracking lost an edge under fast drift.** A strobe drift of 52 ps over 60 µs moved the window about 1.2 codes between tracking runs, and the edge search, which looks one code outward, lost the edge and flagged a retrain. Tracking follows an edge that moves at most one code a run. The bench's drift was set to the measured worst size over 200 µs (about 0.25 code a run), and faster drift raises retrain_needed.

**Drift ran the window off code 0.** A drift toward smaller delay walked the low edge below code 0, where it cannot be seen. The drift case now runs toward larger delay, and a window that touches an end raises retrain_needed.

**Second register write dropped.** A DELAY write while the code was still walking was ignored. A walk now takes a new target at any step.

**Retrain kept the tracking cycle count.** Starting training from tracking left TRAIN_CYCLES counting from the first training. A train command now restarts it.

**Late result answered the next request.** A check result that crossed from the receive domain after the core had timed out its request was taken as the answer to the following one. Requests and results are tagged.

**Deep popcount.** A 128-bit error popcount with its accumulator in one cycle missed 1 GHz in synthesis. It runs in two pipeline stages.

**Error sum over the receive clock.** In the flow the eight-lane error sum and its saturating add missed 1 GHz at the slow corner by about 400 ps. One extra register left −258 ps after clock tree synthesis. The count is now summed in two stages (two sums of four lanes, then the total) ahead of the accumulate, and the logic bench still passes.

**Hold buffers on every bus input.** With the core-side port delays counted from the port, hold repair added 1,703 buffers, chains of them on every bus input. Counted from a core register's clock pin (`-reference_pin`), it adds 184.

**Pin access on abutted cells.** The router's pin access took about 11 CPU minutes with abutted ASAP7 cells. One site of padding beside every cell brings it to about 1 minute.

**Setup at ss after routing.** Three routed runs missed setup at ss, each on another path in the receive domain. The first missed by 1.99 ps on the window's word count, whose 16-bit decrement ran into the zero test and the next-state logic, so the zero test became a register beside the count. The second missed by 1.42 ps on the saturating accumulate, whose compare sat behind the adder with 40 ps of clock skew against the path, so the sum now wraps and a sticky carry saturates it when it is read. The third missed by 67.05 ps from the flagged error bits to a lane's popcount, a path that had slack in the runs before, with 38 ps of skew from the routed clock tree. The repair before routing leaves paths with a few picoseconds, and the routed tree's skew then varies by tens. A fourth run with a setup margin of 80 ps for the repair was stopped unfinished for time. The path of the third run is a 16-bit popcount of the flagged bits in one clk_rx cycle, a chain of nine adder cells with weak HAxp5 outputs, about 900 ps at ss. Each lane's count now takes two stages (two 8-bit counts registered, then their sum), and the error drain waits one cycle more. The routed block then has +48.98 ps of setup slack at ss.

**Unloaded drivers read as missing parasitics.** The flow bench first failed on 201 drivers without parasitics. They were the sixteen unused upper bits of the register write bus and unused sum and carry outputs of adder cells, none of which drives a wire. The timing script now counts the loads of every unannotated driver, and only a loaded one fails the bench.

**Detailed routing dominates the flow.** On this block of about 17,000 cells, detailed routing took 91 CPU minutes of the flow's 104. Its first two passes each re-route the whole block at 28 to 44 CPU minutes each, and the second costs as much as the first even with few violations left. A lower utilisation and placement density (35% and 0.50) changed the first pass by under 10%. Signals on M2 to M5 only, because M6 and M7 carried almost no wire, cut it by about 15%. At the kit's global-routing adjustment of 25% the long horizontal runs went onto M2 among the cells' pins, where most violations were, so M2 and M3 are now adjusted by 0.80 and 0.50, which moves those runs to M4 and M5 and cuts the first pass's violations from about 3,700 to 2,200 and its time by 20%. The flow takes 84 CPU minutes, 74 of them in detailed routing, against 104 and 90 in the two runs before. The rest follows from the design's size: about 18,000 nets, 2,450 of them the tie cells of the flops' resets.

**Routing layers set at floorplan.** `MAX_ROUTING_LAYER` and `FASTROUTE_TCL` take effect at floorplan, because the routing layers are stored in the database, so a run restarted from the clock tree kept M7.

**Placement density below the padded cells.** The padded cells took 50.38% of the free core against a placement density of 0.50, and the global placer raised the density to 0.51 on its own with only a warning (GPL-0302). The density is now 0.52, and the row flow_place holds the cells under it.

**Layout fault not counted.** The planted utilisation slip stops global placement with GPL-0301 (100.8% of the core), and the sign-off run counts a fault only where a row goes from a value that passes to one that fails. Printing the placer's utilisation from the flow bench did not help, because a bench that exits non-zero, as the flow bench must when the flow stops, gives no value at all. A route reused from a digest of the layout's inputs had made the dropped net derate cheap, but that store broke the rule that benches share no results and was removed, so that fault now costs a whole flow run. The fit bench now runs the flow to its placed ports and lets the global placer size the padded cells without placing them, and reads the utilisation that the placer prints before it stops. It finishes either way, and the row flow_place holds the placement density less that utilisation at 0 or more: 1.65% on the design, −48.7% with the slip, in about 65 CPU seconds.

**Leaner logic, first cuts.** Removing the transmit pattern register put the DBI recurrence behind the core data port, which missed setup at ss by 102 ps after the clock tree, so the register was restored without a reset. A four-lane sum stage in the checker missed by 14 ps and was split into stages of two lanes. The checker's window-end test as a 16-bit subtraction rippled through half adders and missed the 1 ns bound from clk_core by 125 to 175 ps, so the window counts down and tests against one, as before. With `done` one clk_rx cycle later, the `drift_tracking` case failed once, because the model's strobe jitter is tied to the edge number and the checks then sampled other edges, so `done` keeps its old cycle. The old and new delay-run choice gave the same run on every pass map of 3 to 16 codes and on 200,000 random 128-code maps in a Python model, and on 100,000 random trainings run side by side in Verilator.

**Default-activity power hardly moved.** With the timer's default activity the leaner controller took 9.5% less power, although a third of its flops and two thirds of its cells were gone. The default activity propagates through the registers and settles in one of two states. In the old netlist the sequencer, the transmit pattern and the checker windows came out idle, and in the new one the estimate escapes through the request and done loop and lights up the whole transmit path. With every net at 0.1 activity the fall is 33.6% at ss and 33.5% at ff, and the flow bench prints both figures. Leaving the 4x true-output flop out, so that plain flops map to the 1x flop, took another 2% off.

**Flow over its 20-minute goal.** The flow of the leaner logic takes 1,375 CPU s on one thread, 1,140 of them in detailed routing, against 2,243 and 1,963 before, so it is 23 minutes against a goal of 20. The rest is the routing of about 11,400 cells in a core at 35% utilisation.

**Router time does not follow the placement.** Five settings were each run through the whole flow on two cores from commit fd588d0 (`signoff sim signoff/kradex.toml flow --corner tt` under `taskset`), against 1,127 CPU s and 931 in detailed routing for the flow as it stands. Every one ended with no violation and met every slack, and none took the router below 930 CPU s: a placement density of 0.62 with two sites of padding (962 CPU s of routing), M2 and M3 adjustments of 0.90 and 0.65 (954), area-oriented mapping in ABC (970, core 3,730 µm²), a core utilisation of 28% with a density of 0.42 (967, core 4,641 µm² against 3,704), and vias in pins on M1 only (954). The router's first pass left 1,213 to 1,563 violations in every run, mostly end-of-line keep-outs on M2 and spacing at cell pins, so its second pass re-routed nearly every window and took about 460 CPU s each time. The flow keeps its settings, and its CPU time stays at about 1,130 to 1,260 CPU s.

**Tool pitfalls.** `nproc` honours `OMP_NUM_THREADS`, which signoff sets to 1 for a bench, so the flow runs on one thread under signoff and on up to four by hand. `checker` is a keyword of SystemVerilog 2009 and cannot name an instance. Icarus rejects enum values from a ternary without a cast. Verilator is two-state, so `$isunknown` never fires there, and the reset test runs in Icarus. A loopback of 994 ps in place of 1000 ps slipped a bit every few hundred words.

**Tracking time-out started a retrain.** A tracking run that reached its cycle limit walked back to its start code and began a full retrain, which cleared the time-out flag, so the host never saw it. Tracking now stops at its start code with timeout and retrain_needed set, and the host starts the next training. The step limit of a tracking run still walks back and retrains, and no case reaches it.

## Model

**Plain edge superposition.** Summing one edge response for every transition gave a model eye of 0.90 UI against 0.73 UI on transistors at ss (23.5% off). A behavioural driver run gave 0.76 UI, which showed the superposition at fault: an edge one UI after an opposite edge is up to 117 mV off a lone edge. The driver now uses separate responses for an edge after a long run and after an opposite edge, which gives 12.1 to 12.6%.

**Strobe crossing from an isolated edge.** The far-end strobe crossing of a lone edge is 16 ps later at ss than that of a toggling train, so the model sampled 18 ps early. The strobe table comes from a toggling train, and the model now samples within 2 to 3 ps of the transistor eye centre.

**Delay table from taps with tap 0 selected.** Tap delays measured with tap 0 selected were 4 ps off at the first tap step. They are measured with tap 15 selected, and the composed table lies within 0.7 ps of the `dly` sweep.

**Slots too short at ss with doubled wire loads.** The tap-by-tap deck lost pulses at ss with wscale = 2. Each pulse is now followed tap by tap, with 500 and 1000 ps slots.

**Wrong small-overdrive decisions.** The sampler deck's input pad took a 9 mV kick and the sampler showed 5 mV of hysteresis, so bisection settled wrongly. The pad is loaded, each bisection step follows a decision of each sign, and resolution is fitted from 15 and 30 mV.

**Crosstalk drift from behavioural tables.** A PWL table keeps its last slope, so the crosstalk response drifted by −5 mV. The tables end flat.

**Slow strobe deck.** Hundreds of PWL breakpoints halved the time step. The deck uses coefficient functions of time, 95 to 40 s.

**Slow Vref deck.** One operating point per tap took 77 s. One operating point reads all 64 taps in 4 s.

**Slow model build.** Verilator expanded constant arrays and unrolled loops into 16 MB of C++ and took 2 minutes to build, and signed 64-bit modulo took 45% of run time. Tables are copied once, loops have run-time bounds and the modulo is a power-of-two mask, for a 20 to 40 s build and a five times faster run. `$error` stopped runs, so assertions print and count.

**Model eye too open with doubled wire loads.** At ss with wscale = 2 the model's far-end eye is 336 mV and 0.79 UI where the transistor lane gives 245 mV and 0.58 UI (37% and 36% off), against 3.4% and 12.6% at ss. The model takes its edges from the driver bench, so it misses the slower serialiser and predriver edges that the doubled transmit-side wire loads give, as it already misses part of their data-dependent jitter at ss (crossing spread 35 ps on transistors, 24 ps in the model). The comparison rows bind at wscale = 1 only. The transmit edges are to be taken from the lane's own serialiser with the margin table at wscale = 2.

**Composed table not monotonic.** The composed delay table dipped 0.27 ps from index 119 to 120 at ss. The model's monotonic check allows 0.5 ps.

**Slow parameter decks.** Every model part runs the block decks before the model, about 200 to 240 CPU s, most of it in the strobe deck (about 14 ns of transient) and the sampler deck (about 20 ns of short transients). The strobe deck's first fine slot was cut from 2250 to 1750 ps and its taps slot from 2000 to 1500 ps, in the nominal and the temperature runs, because after power-up the line settles to 0.03 ps from the fourth rising edge at ss with doubled wire loads, and after the jump to tap 15 from the third falling edge. The sampler's offset search now spans ±8 mV in five steps, on the same 0.5 mV grid as the ±16 mV search in six, and both searches fail a threshold or step time that ends on a limit of its range. Against main (commit a9568d4, `signoff sim signoff/kradex.toml model --corner ss`, and the same at tt and ff, each with its doubled-wire twin) commit 1d884f0 moved the delay tables by at most 0.001 ps at ss and tt and 0.097 ps at ff, where successive settled edges scatter by up to 0.3 ps, the supply sensitivity by at most 6e-6 ps/mV and the temperature sensitivity by at most 0.0039 ps/°C (ff). It left the sampler figures unchanged and trained to the same codes and margins at every corner. Run side by side on the ss decks of those runs, the strobe deck took 111.7 CPU s against 131.3, its temperature run 14.8 against 18.5 and the sampler deck 76.5 against 79.7.

Three other cuts, read off the edges and search results of those runs, were dropped. In a fine slot of 750 ps the earlier of the two edges read still has the old code, because the line takes a code on the first rise of tap 0 after the change and moves its output from the next one, so the slot fails its settled check (2.3 ps at ss). Supply slots of 1000 ps read the first rising edge after the jump from index 7 to index 0 at ss with doubled wire loads, 17.6 ps off. A 40 ps window for the sampler's step time on the same 1.25 ps grid fits no single range at every corner, because the step instants lie from 251.5 ps at ss to 279 ps at ss with doubled wire loads.

## IBIS view

**False operating point.** The IBIS-driven pad of drive code 3 started at −4.07 V. Its pull-down table, clamps included, turns over below −0.63 V, and `pwl()` carries the end slope on, which gives a false root. The reader keeps only the pin range where both tables fall with voltage, and fails unless that range reaches −0.1 V and VDDQ + 0.1 V.

**Clamps counted twice.** The first GND clamp table carried the off-state current over the whole range, so above VDDQ it counted that current a second time beside the POWER clamp. The sums were right and the clamp tables alone were wrong. The GND clamp now holds its VDDQ value above VDDQ.

**Arrival 1 ps late.** The IBIS-driven edges arrived about 1 ps late, because the bench's 4-fin input inverter drove one driver where the characterisation deck's drives two. The bench now uses half of the deck's input chain (200 Ω, 1 and 2 fins), which brings the offset to −0.2 ps.

**Generator over its budget.** The first generator took 143 CPU s, mostly in long transient windows and in gmin stepping with both pads forced, which also moved the tables by 12 µA. Shorter windows (0.62 ns), no separate operating point and one forced pad for each driving sweep bring it to 92 s.

**Edge time on a reflection plateau.** At ff the falling edge of drive code 0, weaker than the line, pauses on its first reflection at 0.147 V, the 80% level to within a millivolt. The transistor trace touches it 8.5 ps before the IBIS trace, although the two differ by under 1 mV there, so that edge reads 16.75% against 1.4% or less for every other code and edge.

**Vectors lost with a new plot.** A `let` vector made before a `dc` sweep is gone after it, because the sweep makes a new plot. The deck copies it to a `set` string first.

## Lane cost

**Method and step.** Against a recorded run with trap at 1 ps (reltol 1e-4, 14 ns at tt, 1360 CPU s), gear at 2 ps moved clock edges by 2.2 ps, and trap at 2 ps by 0.67 ps with eye figures within 1.3 mV. Trap at 3 ps aborted at ff. The lane runs trap with a 2 ps limit.

**KLU aborts with trap.** KLU saved 12% with trap at tt, but aborted at ff with "timestep too small" on the Vref decoder node. 0.15 fF on the code nets, xmu = 0.49 and itl4 = 40 did not help, so the lane runs without KLU.

**Settling set by Vref.** Supplies settle in 99 ps, the strobe reaches its final phase in 0.81 ns at tt (1.87 ns at ss with doubled wire loads and code 127), and every word is right from the third ck1 edge. Vref, with its 3 pF and initial condition, dips 0.85 to 1.95 mV during the supply ramp, so it sets the settling. The reset is released at 2.03 ns, 32 bits settle and the run ends at 23 ns.

**Sign-off run over its CPU budget.** The sign-off run of commit 58ad59a took 258 CPU minutes (37.5 minutes on 8 cores) against about 200. The four lanes take about 111 of it with their model parts, the dly bench about 53, because the retimed coarse select added 28% to the line's devices (498 against 390) and the drift runs added 10 ns to a 64 ns sweep, and the eleven model-bench runs (four model, four lane, three under the planted sampler fault) spend about 47 in their block decks and Verilator builds. Eight runs side by side also raise each run's CPU time by 12 to 24% over a lone run. Attempts: the lane's method, step and settling were trimmed (trap at 2 ps, no KLU, 32 settling bits, 23 ns), which was kept. dly at a 3 ps step limit saved only 6% and moved steps by up to 0.09 ps, and rx_slice at a 2 ps limit saved nothing, so neither was kept. The serialiser at a 2 ps limit ran 40% faster with its delays within 0.08 ps, which was kept. The budget stays open in the pending list. The model part is now run once for the lane and model benches at a corner, which saves 4 to 5 CPU minutes a lane. The logic flow then added about 104 CPU minutes on its own (126 in the sign-off run, beside the lanes), so the sign-off run of commit 1d1ccb4 took 392 CPU minutes and 60.3 minutes on 8 cores. A third round cut the flow to 84 CPU minutes (routing layers, above) and the dly bench's drift runs by about 2 CPU minutes over its four runs, and found no exact cut in the other block benches, which take about 95 CPU minutes together (dly 52, rx_slice 11, dly_switch 9, vref_kick 8, serialiser 8). The IBIS generator and bench add about 6 CPU minutes, and the model's strobe deck on a toggling train about 1 a model part. The four lanes with their model parts (about 110), the block benches (about 95) and the flow (84) alone exceed the budget, so it stays open. The sign-off run of commit 15b44cc took 335 CPU minutes and 60.1 minutes on 8 cores. The budget is now 100 minutes of a clean-clone run on two cores, which took 77 minutes and 149 CPU minutes on commit 5fa7f32 with two stores of earlier results in place. Those stores were removed (the model part shared by the lane and model benches, and the route reused by the derate fault), and the controller was made leaner, which cut the flow from 2,243 to 1,375 CPU s on one thread. The sign-off run of commit 356457a then took 103.7 minutes and 188 CPU minutes on two cores: lanes 786 to 1,008 CPU s each with their own model part, dly 1,528 s over four runs, the flow 1,379 s, and the planted faults 1,913 s, of which 1,383 s is the derate fault's second flow. That flow runs on one thread after the other faults have finished, so the last 20 minutes use one core. The flow now takes the cores it may run on, up to four, whatever signoff sets OMP_NUM_THREADS to: on two cores it ran in 12 minutes 24 seconds and 1,303 CPU s with the same figures (commit d9a0f47, run alone under taskset on two cores), against about 23 minutes on one. The next cut is the dly bench, the largest block bench.

**Lane over two CPU seconds a bit.** Alone, the ss lane with doubled wire loads took 524 CPU s in ngspice for about 160 bits (3.3 s a bit) against about 2. Device loading is 85% of its transient (179 of 210 s over the first 6 ns, the rest mostly matrix factoring), so only fewer time points or fewer Newton iterations cut it. Each change below was tried on the first 6 ns of that lane, the deck of `signoff sim signoff/kradex.toml lane --corner ss --at wscale=2` on commit 933aca1 rerun in ngspice with `rusage all`. As it stands that span takes 3,696 time points and 13,367 iterations.

| change | time points | iterations | largest edge move (clk, sampler outputs) |
|---|---|---|---|
| KLU | not finished | not finished | stopped short of 6 ns after 458 CPU s, against 210 s |
| reltol = 2e-3 | 3,652 | 13,072 | 0.01 ps |
| vntol = 1e-5, abstol = 1e-10 | 3,696 | 12,903 | 0.03 ps |
| 2.5 ps step limit | 3,175 | 11,645 | 0.59 ps, 0.77 ps |
| 3 ps step limit | 2,818 | 10,477 | 1.29 ps, 1.52 ps |
| behavioural bench sources | 3,095 | 11,832 | 0.15 ps, 0.17 ps |

A PULSE or PWL corner is a breakpoint, after which ngspice cuts the step to a tenth, and the bench clocks have corners every 62.5 ps and 20 ps after. Written as behavioural sources (a `.func` trapezoid for the clocks, `pwl(time, ...)` for the words, aggressors and line currents) they set none, which saved 16% of the time points with the far-end pad within 0.9 mV. Two faults came with it. The behavioural pwl extrapolates its last segment where a PWL source holds its last value, so each word input ran off past the rails after its last edge and the eye closed from 18 ns on. A flat end point after the run fixed that. The whole ss lane with doubled wire loads then gave 11,562 time points against 13,992 and 706 against 795 CPU s beside other runs, with no errors in 128 bits, the eye 0.22 mV and 0.0002 UI smaller, the strobe edge 0.02 ps and the sampler clock to q 0.05 ps apart (the same command on commit 66fdbca with the behavioural sources in). The ff lane then still stopped at 7.16 ns with "timestep too small" on code0, an abort that the sign-off runs of the PULSE and PWL deck have not met. Nothing in the table is kept. The tolerances save under 4%. The 3 ps limit moves the strobe and sampler edges by more than the 1 ps that the lane's figures resolve. The 2.5 ps limit saves 13% within it, but has not been run over a whole lane at ff, where 3 ps once aborted, and the behavioural sources need the ff abort understood first. The run keeps its length too, because the compared bits start at bit 36 or 37 against the 32 that the divider reset needs and the last word clock falls 0.18 ns before the end.

**Behavioural sources still abort at ff.** The ff lane aborts on the PULSE and PWL deck as well, so the behavioural sources are not its cause. On commit 8cc4fef, `signoff sim signoff/kradex.toml lane --corner ff --at wscale=1` trained to delay index 67 and Vref code 32 and then stopped at 8.41 ns with "timestep too small" on vc0. Like code0, that pin is a static code input behind 1 kΩ with nothing on it but device charge. Each code pin was given its route load (0.15 fF times cscale and wscale) on commit c254714, which has the behavioural sources in. The ff lane then ran past 7.16 ns but stopped at 15.66 ns on vddq_die. At tt and at ss with doubled wire loads, the same commit moved no lane figure by more than its resolution and cut the lane's CPU time by 14% and 18% (three lanes side by side, a load of 3 to 6 on 8 cores).

| corner | lane_cpu_s, 8cc4fef | lane_cpu_s, c254714 | largest changes |
|---|---|---|---|
| tt | 905.2 | 779.3 | eye +0.10 mV and +0.0003 UI, strobe edge 0.01 ps, clock to q 0.05 ps, strobe levels 1.4 mV |
| ss, wscale = 2 | 841.5 | 693.5 | eye −0.22 mV and −0.0002 UI, strobe edge 0.02 ps, clock to q 0.04 ps, strobe levels 0.95 mV |

Errors, bits, latency, energy and the Vref word offset were unchanged at both corners. The change is not kept, because it has not finished a lane at ff, and the 2.5 ps step limit was not tried on top of it. The ff abort on the present deck is the subject of the next note.

**ff lane stopped on the output-stage sampler.** With the sampler whose buffers drive both edges of q, the ff lane on the PULSE and PWL deck stopped at 8.41219 ns with "timestep too small", where clkb rises and S1 turns from a 0 to a 1 (`signoff sim signoff/kradex.toml lane --corner ff --at wscale=1`, commit 8cc4fef). The same run.sp stopped at the same instant with 10 fF on every code and Vref code pin, and so did the lane with `.options itl4=100` (commit 8d6ecc0), so neither the code pins nor the iteration limit cause it. A 1 TΩ shunt on every node (`rshunt=1e12`, as the switching bench has) let the whole ff lane through on commit d967aed: no error in 128 bits, 654.13 mV and 0.9775 UI, sampler clock to q 13.63 ps. At tt, ss and ss with doubled wire loads the shunt left every printed lane figure exactly as it was on commit 8cc4fef. It costs CPU time, though: the lane's transistor part took 1,063, 1,027 and 1,005 CPU s at tt, ss and ss with doubled wire loads and 1,255 CPU s at ff beside one another (a load of about 6 on 8 cores), against 905, 845 and 842 CPU s without it. In the sign-off run of that commit on two cores the ff lane took 1,677 CPU s with its model part, against 1,039 in the sign-off run of commit 0005f60. Over the first 9 ns of the ff run.sp the 1 TΩ shunt cost no more than the unshunted deck took to its abort (534 against 521 CPU s beside other runs), so the extra time comes later in the run. A 1 PΩ shunt stopped the same deck at 4.16 ns, and gmin = 1e-13 stopped it at 8.41 ns. A shunt at ff alone, or a cheaper cure of the abort, is not made.

**The shunt costs no time on a quiet machine.** The lane run.sp files of that sign-off run, rerun alone on separate cores of an otherwise quiet machine with `rusage`, took 718 and 718 s of analysis at ss with and without the 1 TΩ shunt (14,030 and 14,032 time points) and 687 and 700 s at ss with doubled wire loads, so the shunt itself is free. Two of them pinned to cores 0 and 1 side by side took 717 and 687 s, so two lanes on two cores do not slow each other either. The ff lane took 837 s for 15,799 time points. The 1,060 to 1,340 CPU s that the sign-off run of commit d967aed gave its lanes came from the other benches running on the remaining six cores at the time, and the earlier shunt figures above were measured under the same load. The behavioural bench sources of commit c254714 were then put back with the shunt kept. The ff lane now finishes, and against commit 8cc4fef (d967aed at ff) the eye moved by at most 0.22 mV and 0.0009 UI, the strobe edge by 0.08 ps and the sampler clock to q by 0.04 ps, all below the 1 ps grid that the lane reads its waves on: 521.76 mV and 0.9316 UI at tt, 320.11 mV and 0.7317 UI at ss, 654.03 mV and 0.9766 UI at ff and 292.36 mV and 0.7025 UI at ss with doubled wire loads, no error in 128 bits at any of them. The transistor part took 629, 592, 722 and 586 CPU s at tt, ss, ff and ss with doubled wire loads, four lanes side by side with two other runs (`signoff sim signoff/kradex.toml lane --corner C --at wscale=W -j 1` at each, commit d409208).

**Instance multiplier on OSDI devices.** `m` on a subcircuit instance scaled the resistors and capacitors inside but not the BSIM-CMG devices, whose current stayed at one copy, and nested subcircuits stopped with a parameter mismatch. So the eight identical vref_kick lines and the six serialiser predriver loads stay as separate instances.

**Bounce bench stopped on the lane's point lists.** With the lane's word sources written as behavioural pwl functions, `lane.pwl_bits` returned a list of points, and the `pdn` bench, which writes PWL sources from the same function, put the Python list into its deck. ngspice refused the source and the bench stopped at tt, ss and ff in the sign-off run of commit a66b329. The lane now gives the PWL value list through `lane.pwl_text`, with a test, and `pdn` writes its sources exactly as before: 24.55 / 38.32 mV at tt, 17.47 / 27.86 mV at ss and 31.40 / 46.23 mV at ff with DBI on and off, the figures of the datasheet (`signoff sim signoff/kradex.toml pdn --corner C` after the change, about 50 CPU s a corner).
