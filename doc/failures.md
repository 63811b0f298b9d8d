# Design failures

Each entry gives what failed, the cause and the fix, in the order met.

## Interposer channel

**Loss too low on the first cut.** With 5.2 Ω/mm of DC resistance and the skin branch, |S21| at 4 GHz was 1.50 dB against 2.0 ± 0.1 dB. The loss at 4 GHz is mostly the trace's DC resistance, and the skin branch adds only about 0.5 Ω/mm there. The DC resistance was raised to 6.87 Ω/mm and a dielectric branch worth about 0.15 dB was added, which gives 1.999 dB at every corner (`channel` bench).

**Z0 and flight time off target.** The geometric mean of the open and shorted input impedances gave 53 Ω, and the phase-slope group delay gave 26.4 ps, against the planned 47 Ω and 28 ps. At 4 GHz the series resistance (7.4 Ω/mm) is comparable with ωL (11.3 Ω/mm), so |Z0| includes the loss and dispersion lowers the group delay. The bench now extracts L and C at 4 GHz from the open and short results and reports √(L/C) (48.7 Ω) and the phase delay (28.75 ps).

## Supply network

**Stray figures from the impedance deck.** The first `pdn_z` deck printed its `meas` results, and signoff read them as figures (a `fres_hz` and a doubled `zmax_ohm`). The figures are now taken from vector functions and only the three figure lines are echoed.

**Little margin at ff.** With 0.4 Ω of array resistance at ff (rscale 0.8), below the 0.5 Ω that 40 pH and 160 pF need for critical damping, the peak |Z| is 0.757 Ω against 0.8 Ω. The array stays at 0.50 Ω nominal, in the middle of its 0.45 to 0.55 Ω range.

## Driver

**Negative dead time.** The first predriver cut gave a pull-down dead time of −2.1 ps at tt. The 1-fin NOR pull-down was too slow, so the pull-up gate turned off after the pull-down gate turned on. The fast-edge devices of the NOR and NAND went to 2 fins and the final stages were skewed harder, which gives 3.6 to 9.1 ps over the corners (`driver` bench).

**Rise minus fall delay of +3.2 ps at ss.** With a 48-fin lvt pull-up the segment was 72 Ω up against 66 Ω down at ss, because the lvt PMOS loses more strength than the lvt NMOS there, and the rising pad plateau sat lower under the reflection. The pull-up became a 43-fin slvt device, which tracks the NMOS more closely, and the skew is now within 1.2 ps at every corner.

**Predriver input capacitance too high.** Six 2-fin input inverters loaded the final mux with 3.0 fF at mid-swing. They went to 1 fin (1.48 fF), and the falling-input path that this slowed by about 1 ps was re-centred with the final gate drivers.

**Control-block pitfalls in the driver deck.** Vectors made with `let` vanish after a new `op` or `linearize` plot, `<` inside `if` is read as a redirect, and a failed `meas` keeps its old value. Values are carried in `set` variables, comparisons use `lt` and `gt`, and each measure is preset to a sentinel and checked.

## Samplers and receive slice

**Sampler bench input repeated wrongly.** The input source repeated every 452.5 ps instead of 500 ps, because its table lacked an end point, so the sampler saw full-swing inputs and resolved in about 10 ps. A point at 500 ps was added.

**Slice bench clkb equal to clk.** The first slice run gave 0 errors at tt and 13 at ss, all on the even words. The clkb source had a 115 ps delay, so after its first edge it rose with clk instead of 125 ps later, and the retime flop of S0 sampled while S0 was still resolving. The source delay is now 240 ps, and the check fails unless the clk and clkb edges are one UI apart.

**Vref output resistance too high.** With a 4.8 kΩ ladder and 8-fin gates the output resistance was 2.55 kΩ at tt, mostly from the select gates, which are weak at mid-rail. 16-fin and 24-fin slvt gates and a 3.6 kΩ ladder give 1.5 kΩ at tt and 1.95 kΩ at ss (`vref` bench).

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

**Operating point of the strobe receiver.** The self-biased receiver's bias nodes ran away at ff in the operating point on some codes, and gmin stepping took 10 s a run. The `dly` bench uses source stepping only, 10 GΩ shunts, node sets on the bias nodes and one transient for the whole sweep, with a slot per code that scales with wscale and a check that each edge lies in its own slot.

**Fine step over 5 ps with doubled wire loads.** At ss with wscale = 2 the largest step is 5.85 ps on the falling edge, because doubling the 0.15 fF net loads raises the fine step more than the tap. No row of the specification is set there, and the line stays monotonic.

## Lane

**Lane run killed at its time-out.** The first lane run at tt took longer than the bench's 30 minutes and was stopped with no figures. The lane holds about 2,000 BSIM-CMG devices, and at a 1 to 2 ps step each device evaluation costs about 10 µs, so 27 ns of lane took about 40 minutes with other runs beside it. The run was shortened to 23 words (25 ns, still 33 settling bits and 128 compared bits), the bench time-out raised to 60 minutes, and the byte's current sources were put on the clock sources' own breakpoints (below).

**Current sources forcing extra time steps.** The other eight lines' supply currents were first written as PWL tables on a 2 ps grid, and later on a 12.5 ps grid. Every PWL point is a breakpoint, and ngspice cuts the step after each one, so the transient took about 22,700 points for 25 ns against 12,500 at the 2 ps step limit. The currents are now averaged onto the bench clocks' breakpoints (every 62.5 ps and 20 ps after), which keeps each edge's charge and adds no breakpoints, and the word and aggressor sources start on the same grid. A 10.5 ns lane run went from about 18 to 14.5 minutes.

**Large time steps abort the transient.** With a maximum step of 5 or 10 ps the transient stopped with "timestep too small" at a word input of the retiming rank, where a 300 Ω source meets a pass-gate flop input. The maximum step stays at 2 ps, which ran clean and, over the first 3 ns of the transmit side, moved the far-end pad by at most 5.5 mV and the serialiser output by at most 14 mV against a 1 ps step.

**No operating point at ff.** In the first sign-off run the lane's operating point failed at ff: gmin stepping and source stepping both failed on internal nodes of the delay line and a clock buffer, and the transient stopped before its first point. The byte holds latches, a self-biased strobe receiver and fine loads that float behind off pass gates, so its DC solution is poorly conditioned. The lane now skips the operating point (`uic`) and ramps every supply from zero over 100 ps, 100 ps before the first bench clock edge. The divider's reset and the 33 settling bits come long after the ramp, and the tt figures came out the same as before.

**Current source past the end of the run.** A short lane run stopped in the stimulus writer, because an edge late in the pattern fell beyond the last current sample. Edges past the end of the run are now skipped.
