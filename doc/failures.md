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
