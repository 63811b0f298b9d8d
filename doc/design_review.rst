Design review
=============

The plan was reviewed twice by reading, before any simulation, for faults that a concrete case can show. Every finding below has its failing case, its severity, the fix taken or the reason for none, and the test or run that covers it. A run marked *pending* covers a part that is not built yet, and its row stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A Vref ladder from 0.15 to 0.55 of VDDQ stops below the top of a rail-to-rail eye. At ss a 385 mV eye passes codes 10 to 63, centring puts Vref 79 mV low and the width falls to about 0.5 UI.
     - high
     - 64 taps from 0.20 to 0.80 of VDDQ with code 32 at exactly half (``rx_vref``), and a flag when the passing run reaches one end only.
     - ``vref`` bench (code 32 error at every corner); the lane prints the Vref it used beside the eye's vertical centre. The ``logic`` bench trains on an eye taller than the ladder and on a shifted eye and checks both flags (``logic_bench``).
   * - R2
     - The logic launching on 1 GHz 0° and the 45° phase flop capturing 125 ps later leaves 37 to 65 ps of negative slack at ss.
     - high
     - A retiming rank of eight ``tx_flop`` on the 1 GHz 180° edge, with the phase flops taking its bits in rotated order, gives the logic 500 ps.
     - The rank is in the lane and in the ``serialiser`` bench at every corner. The ``serialiser`` bench sweeps the word's arrival from 0 to 450 ps after the logic's clock, one word at each 45 ps step, and checks every bit at the output (rows ``serialiser_sweep_errors`` and ``serialiser_sweep_span`` at ss and ff). The flow's SDC (``flow/kradex_ctrl.sdc``) constrains the word outputs against the falling edge of the transmit clock, where the rank takes them, and the flow's slack rows hold it at ss and ff.
   * - R3
     - Framing once at the mid code before the sweep times out for about 40% of strobe insertion delays, code jumps make runts, and a self-synchronising checker passes every slip.
     - high
     - Sweep delay first, then Vref, then frame and verify with a lockstep compare; one code step at a time; Gray-coded coarse select; centre the widest run that touches neither end.
     - Gray-coded coarse field in ``rx_dlyline`` and the ``dly`` bench, which sweeps in that code. ``dly_switch`` steps the index across every coarse boundary at 4 GHz and counts runts and divider slips (rows ``delay_switch_runts`` and ``delay_switch_slips``). ``train_seq`` sweeps delay, then Vref, then frames and verifies, one code step at a time, in the ``logic`` bench and in the ``model`` bench at every corner.
   * - R4
     - Nine free-running divide-by-4 dividers without reset agree with probability 4^-8, so DBI decode uses the wrong flag and training times out.
     - high
     - One resettable byte divider ``rx_div``, reset released on the delayed strobe, driving all nine slices and the logic.
     - ``rx_div`` bench from two initial states (phase errors must be 0) and the lane, whose one divider clocks the slice. The Icarus ``reset`` test (no unknown output after reset) and the ``logic`` case with the DBI lane 2 UI off, which must time out with its flag.
   * - R5
     - Only part of the 200 pF damped leaves Q near 5 at ff, and the legal DBI-on byte 0x00, 0x0F, 0xFF, 0xF0 rings it to about 60 mV.
     - high
     - The whole 200 pF as eight damped units with 0.5 Ω of series resistance in all (``pdn_vddq``).
     - ``pdn_z`` bench (peak impedance below 0.8 Ω at every corner) and the lane, which feeds every driver through ``pdn_vddq`` with the byte's other eight lines as current sources. The ``pdn`` bench runs the PRBS byte, the four-and-four byte at 4 and 5 UI periods, their alternation and the worst sequence that a search against the die node's response to one edge finds, through the logic's DBI encoder, on a transistor driver with the strobe drivers on the same node. The worst byte with DBI on gives 24.6, 17.5 and 31.4 mV at tt, ss and ff (row ``vddq_bounce``).
   * - R6
     - Energy from every supply counts the eight bench-source lines and both strobe drivers, about 1.6 pJ/bit.
     - high
     - Zero-volt meters on the victim's blocks and on the strobe path, on the die side of the supply network; one ninth of the strobe path; bench sources and decoupling left out.
     - ``tests/test_measure.py`` (victim 1 pC, strobe 9 pC, bench sources 8 pC) and the lane's energy figure at tt.
   * - R7
     - 32-fin input devices give a true offset sigma of 7.9 mV, so a 64-sample estimate fails the 8 mV row about 43% of the time.
     - high
     - Input devices of 64 fins or more and latch pairs of 16 or more, for about 6 mV.
     - ``rx_sampler`` sizes. The ``sampler_mc`` bench at 64 seeds gives 5.72 mV (row ``sampler_offset``), and ``make sampler-mc-long`` at 512 seeds gives 5.46 mV against the 6.8 mV that this finding sets.
   * - R8
     - The width budget summed to exactly 75 ps and left out rise and fall skew; a channel scaled with the die spread is 2.48 dB at ss and 1.58 dB at ff.
     - medium
     - Pad rise and fall delays matched within 2 ps at every corner, 5 ps of width margin kept, and the interposer ladder exempt from the die spread.
     - ``channel`` bench (2.0 ± 0.1 dB at every corner) and ``driver`` bench (rise minus fall delay at every corner). The planted fault ``dead_time_skew.patch`` halves the device that turns the pull-down on, which moves the skew to −10.9, −5.7 and −7.1 ps at tt, ss and ff, so it fails ``driver_skew`` (L8 moved it there from the eye width).
   * - R9
     - Fine loads of one MOS type give the two strobe edges steps that differ by about 2, so one edge is not monotonic or steps over 5 ps at ss.
     - medium
     - Each fine load is a matched NMOS and PMOS gate pair.
     - ``dly`` bench, which reports the worse of both output edges at every corner and at doubled wire load.

Second review
-------------

A second reading of the plan and the specification reported four cases. Each was checked against the design as built, with the shortest run that shows it where a circuit is involved.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Training accepts only a passing run clear of both ends of the delay range. Windows repeat every 125 ps, so with 215 ps of range at ff a window wider than 90 ps can touch an end in both of its copies (for example 100 ps at -5 to 95 and 120 to 220 ps), and a healthy link times out.
     - high
     - When no run is clear of both ends but at least one code fails, centre on the widest run.
     - ``train_seq`` centres on the widest run when no run is clear of both ends. The ``logic`` bench steps the strobe insertion delay across one whole UI on the ff delay table and must train at every step.
   * - S2
     - A PRBS compare cannot find the word boundary. A reference seeded from the received bits passes every slip, and a free-running one mistakes a latency error for a slip, because 128 bits is one more than the PRBS7 period.
     - high
     - Frame on a repeated marker word with a single one in 16 UI, then verify with PRBS.
     - ``gear_rx`` frames on the marker word and verifies with the lockstep compare. The ``logic`` bench compares user words from all 16 starting phases of the divider.
   * - S3
     - Slice outputs launched on ck1 change one clock-to-output after the edge on which the logic, behind its clock tree, captures them.
     - high
     - The slice launches its word on ck1b, half a period from the logic's capture edge. The flow's SDC must use the flops' real minimum and maximum delays.
     - ``rx_slice`` bench, row ``slice_word_hold`` (the words change about 520 ps after the ck1 edge at tt). ``rx_slice`` prints the word flops' delay from ck1b (30.3 to 32.5 ps at ss, 15.9 to 16.8 ps at ff), and the flow's SDC takes the receive word inputs from the falling edge of the receive clock with those extremes.
   * - S4
     - A binary coarse code going from 0111 to 1000 can be sampled as 1111 while its bits cross into the strobe domain, so the tap jumps eight places at once. Error counts read bit by bit can be taken as zero at a failing code.
     - high
     - The coarse field of the delay code is Gray-coded, so one bit changes per step. Error counts are frozen in the receive domain and read after a synchronised done flag.
     - ``rx_dlyline`` takes the Gray field into a register on the selected tap, and ``dly_switch`` counts no runt across every coarse boundary. In ``kradex_ctrl`` each count is frozen in the receive domain with a done toggle and read by the core after the synchronised toggle, on every check that the ``logic`` bench runs.

Review of the first lane
------------------------

The first transistor lane was read as built and its tt run repeated, and the changes that followed were read once more with arithmetic on the recorded figures. Each finding below lists the run that now covers it. Figures marked tt, ss and ff are from ``signoff sim`` of the named bench at that corner.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Eighteen samplers kick the shared, undecoupled Vref coherently: 64 mV peak-to-peak and 24 mV low at the decision instant at tt, of which up to 13.5 mV follows the other lines' data.
     - high
     - About 3 pF of decoupling split across the byte (nine ``rx_vref_dcap``) and an nmos_sram sampler tail, which evaluates later and kicks less.
     - ``vref_kick`` at codes 0, 32 and 63 with 18 samplers and the other lines at 0, at 1 and toggling: error −1.14, +0.52 and −2.43 mV and spread 0.81, 0.72 and 1.37 mV at tt, ss and ff (rows ``vref_kick_error``, 3 mV, and ``vref_kick_spread``, 2 mV).
   * - L2
     - The sampling point drifts with the receive supply and temperature after training, about 37 ps from a cold, high-supply training to a hot, low-supply run, and no run showed it.
     - high
     - The ``dly`` bench prints the strobe path's insertion delay over ±5% supply and 0 to 105 °C. The timing budget carries a drift term and the supply sensitivity times the stated receive supply noise. ``train_seq`` has a tracking mode that re-centres from the current code.
     - ``dly`` at tt, ss and ff: 0.39, 0.50 and 0.28 ps/mV and 23.1, 23.6 and 21.8 ps over temperature on the 24-fin line (commit 8c11868). ``logic`` drifts the model's strobe by −52 ps over 200 µs during traffic, and tracking must keep every user word. ``model`` applies the drift in its margin at 1e-12.
   * - L3
     - The lane costs about 11 CPU seconds a bit, ten times the plan.
     - medium
     - KLU where results are unchanged, trapezoidal integration at a 2 ps limit chosen against a recorded 1 ps reference, and settling trimmed to what the divider reset and Vref need.
     - The lane runs trap at 2 ps (0.67 ps on clock edges and 1.3 mV on the eye against the reference) without KLU, which aborted at ff, over 23 ns with 32 settling bits. CI starts four lane runs side by side.
   * - L4
     - The fine delay step is 5.85 ps at ss with doubled wire loads, over the 5 ps step limit.
     - medium
     - Size the fine loads so that the step stays at or below 5 ps at ss with doubled wire loads.
     - Printed row ``delay_step_wire2``. The retimed line stepped 6.98 ps there. With the fine loads split over two nodes and the extra load on tap 0 removed, ``dly`` at ss with wscale 2 gives 4.61 ps, a range of 510 ps and a smallest step of 3.36 ps.
   * - L5
     - With 3 pF on Vref, a lane that starts from zero compares its first bits with Vref 157 mV low at ss, and settling takes 335 UI.
     - high
     - Every deck that starts from zero sets the Vref node to the ladder's DC value, and the lane fails if Vref is more than 1 mV off during the compared bits.
     - ``lane``, ``vref_kick`` and ``rx_slice`` carry the initial condition. The lane's worst word-average Vref offset over the compared bits is 0.09, 0.38 and 0.05 mV at tt, ss and ff.
   * - L6
     - A tracking run that checks every code across the window takes 4 to 12 µs, and a window moved by more than half its width leaves no passing code.
     - high
     - Keep the last two edge codes, walk without checks to two codes inside each, check five codes there, and raise retrain-needed and walk back when the start code fails or an edge is not found.
     - ``logic`` cases with the window shifted by 40 ps and with the window at code 0, which must raise retrain-needed.
   * - L7
     - Drift measured at one code understates it up to 2.5 times at ss, because training can choose a code much later in the line.
     - medium
     - Training takes the lowest code among passing runs within two codes of the widest, and the drift is measured at the largest code that this rule can choose at the corner.
     - ``train_seq`` and the ``logic`` bench. ``dly`` measures the drift at index 87, 62 and 111 at tt, ss and ff.
   * - L8
     - The lane's critical path is at least 44 minutes, and the rule against lane-row faults left R8 without its test.
     - medium
     - The model's delay table comes from short decks of the 16 taps and 8 fine steps, the full sweep stays in ``dly``, and the dead-time fault of R8 aims at the driver bench's skew row.
     - ``model`` builds its tables from short decks. The planted faults rerun ``training_done`` (``model``), ``logic_bench`` and ``driver_skew`` at every corner, and none aims at a lane row.
   * - L9
     - The plan's doubled-wire step budget read as met while the first cut stepped 5.85 ps.
     - low
     - The budget states the measured step.
     - ``delay_step_wire2`` prints 4.61 ps at ss with doubled wire loads, as L4.

Review of the built byte
------------------------

The byte with every binding row met at tt, ss and ff was read and rerun: the leaf cells and benches, the logic and training with new testbenches around the RTL, the IBIS file, the datasheet and the constraints, and the ss lane with its waveforms. Findings that are still open each have a row in ``signoff/pending`` under the key given in the last column.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The eye measure folds every bit over a fixed 0 to 249 ps and returns the last sample where the passing span reaches the end. At ss with doubled wire loads the right edge lands at 249.0 ps, so 246.8 mV and 0.581 UI are reported where a 3-UI fold gives about 294 mV and 0.703 UI.
     - high
     - The eye is folded about its own centre over 3 UI, and the measure raises an error when a passing span touches either end of the fold. The statistical eye fails the same way when its widest run meets the end of its window.
     - Known-answer tests of ``measure.eye`` (an eye whose right edge crosses the old window's end, and spans that touch either end of the fold) and of the statistical eye. The lane at tt, ss and ff with wscale 1 and 2 (``signoff sim … lane --corner C --at wscale=W`` on commit 162d162): 521.8 and 546.8, 320.2 and 292.6, 654.2 and 660.0 mV, 0.931 and 0.901, 0.731 and 0.703, 0.978 and 0.970 UI, no error in 128 bits at any of them. The 292.6 mV at ss with doubled wire loads stays below the 300 mV stretch row (``eye_wire2``).
   * - M2
     - The strobe at the samplers swings 4 to 635 mV with 57/44 ps edges at ss (36 to 536 mV, 67/58 ps with doubled wire loads), while the sampler bench clocks one sampler with 20 ps edges. Driven by the lane's own strobe, a sampler takes 37 to 38 ps to resolve 20 mV at ss and 48.6 to 50.0 ps with doubled wire loads.
     - high
     - ``rx_clkbuf`` tapers over four stages to 160 fins, with its two inner stages skewed so that the falling strobe leads and the partner sampler returns its kickback before the evaluating one turns on. The sampler benches clock the sampler through a copy of the delay line's output inverters and ``rx_clkbuf`` on the lane's clock net, and every other slice's clock pin carries its route share.
     - The lane prints the strobe's 20–80% edge and swing at the samplers (rows ``lane_strobe_edge`` and ``lane_strobe_swing``, both binding at ss with doubled wire loads too): 8.65, 13.86 and 5.90 ps at tt, ss and ff, 21.53 ps at ss with doubled wire loads, and a swing of 101.9 to 103.1% of VDD (lane runs of M1). ``sampler`` prints the same edge and swing at its clock pin (rows ``strobe_edge`` and ``strobe_reach``) and resolves 20 mV in 28.1 ps at ss and 35.4 ps with doubled wire loads. ``rx_strobe`` drives the receiver at 0.2, 0.35 and 0.5 V of common mode (row ``strobe_duty``, 3 ps). ``vref_kick`` holds within 3 mV on the sharper strobe.
   * - M3
     - The set-reset latch loads the StrongARM's outputs directly, so the threshold is 12.3 mV after a 0 and 2.75 mV after a 1.
     - high
     - Each StrongARM output drives two inverters (2 and 4 fins, then 4 and 2 fins) into the NAND set-reset latch, so the StrongARM sees the same load whatever the latch holds. An inverter into a NOR latch was tried first and resolved 20 mV in 36.7 ps at ss.
     - ``sampler_mc`` prints each seed's threshold after a 0 and after a 1, clocked through the strobe buffer. The worst difference over 64 seeds is 0.137 and 0.083 mV at ss and ff (row ``sampler_hysteresis``, 2 mV), and the offset sigma of the worse history 5.74 and 5.78 mV (row ``sampler_offset_worse``, 8 mV), on commit 07e97c4.
   * - M4
     - With 25 mV over the root of the fins on each of the delay line's 500 devices, 16 seeds at ss give a largest step of 5.8 to 10.1 ps and a step of 0 ps or less on 15 of them, every failure at a coarse boundary.
     - high
     - Tap inverters and pass gates of 24 fins with gate loads scaled to keep the tap delay, a 1, 3, 8, 24 fin input taper, 6-fin enable buffers, a fine stage eight times wider and a route load on the shared mux output.
     - ``dly_mc`` gives every device of every instance its own threshold draw over 8 fixed seeds at ss and ff and reads each coarse boundary on both edges (rows ``delay_mc_boundary_high``, ``delay_mc_worst_step``, ``delay_mc_boundary_low``, ``delay_mc_nonmonotonic`` and ``delay_mc_seeds``). At ss the pooled boundary step is 2.737 ps with a sigma of 0.490 ps (mean + 4σ 4.698 ps, worst step 4.045 ps), and at ff 2.541 ps with 0.266 ps (mean − 4σ 1.476 ps), with no non-monotonic step (sign-off run of commit 8c11868). On the registered fine bits the pooled step is 2.532 ps with a sigma of 0.489 ps at ss (mean + 4σ 4.489 ps, worst step 3.854 ps) and 2.428 ps with 0.303 ps at ff (mean − 4σ 1.215 ps), with no non-monotonic step (``signoff sim`` at ss and ff, commit 71a1e52). The short code sequence agrees with a full sweep of seed 4 within 0.0046 ps (``make dly-mc-compare``, commit 71a1e52). Open (``delay_mc_cpu``): the bench takes 845 and 904 CPU s at ss and ff alone against 1,200 CPU s for both.
   * - M5
     - Every supply returns to an ideal node 0 shared by both dies, the other lines' currents fire on rising edges only, and the pad's ESD load is a capacitor to ground.
     - high
     - A VSSQ path on each die like VDDQ's, falling-edge currents into it, the ESD load split between the rails, and the bounce reported as VDDQ − VSSQ at the driver and as receive ground against Vref.
     - Open (``ground_network``). The ``pdn`` and ``lane`` benches with rows on both figures.
   * - M6
     - VDD and VDDQ are equal at every corner and crossing. At the split supplies the driver's pad skew is −6.8 and +26.1 ps at ss against ±2 ps, and the pull-up dead time 10.002 ps with VDD low.
     - high
     - Hold the driver's skew and dead time at both splits (for example the final predriver stages on VDDQ), read the skew at the far end too, and print the off-state leakage.
     - Open (``split_supplies``). Driver, Vref, pdn and lane runs at both split crossings at ss and ff, with the driver's split runs as rows.
   * - M7
     - The driver's dead time is read at mid-rail gate crossings, which overstates the true non-overlap, and no shoot-through is reported.
     - medium
     - Print the shoot-through charge per edge beside the dead time, with a row.
     - Open (``shoot_through``). The ``driver`` bench.
   * - M8
     - With the receive clock stopped during tracking, the sequencer walks back and starts a full retrain, and the check then returns 0xFFFF errors on 0 bits.
     - high
     - A time-out during tracking keeps the codes it started from and sets the time-out flag only.
     - Open (``training_hold``). A ``logic`` bench case.
   * - M9
     - After a closed-eye time-out the delay index stays at 127.
     - medium
     - Return the codes to 64 and 32.
     - Open (``training_hold``). The closed-eye case's final codes in the ``logic`` bench.
   * - M10
     - Trained on a window that ends at code 0, every tracking run sets retrain-needed, so with automatic tracking the link retrains at every interval.
     - high
     - Count an end code of the delay range as a found edge.
     - Open (``training_hold``). A ``logic`` bench case.
   * - M11
     - Tracking follows about one code of drift. At tt a skew of 4.38 ps forces a 34.1 µs retrain, and in 4 ps drift steps 6 of 8 tracking runs became retrains, against 37 ps of drift over supply and temperature.
     - high
     - Track the largest drift that can occur between two tracking runs, sized from the ``dly`` bench's figures.
     - Open (``training_drift``). A ``logic`` case and a ``model`` run per corner that drift the strobe delay at the measured worst rate, with rows on retrains and errors.
   * - M12
     - Training reports trained on a delay run of about 6 ps and a Vref run of two codes.
     - medium
     - A narrow-eye flag below a register-set minimum, with a default from the timing budget.
     - Open (``training_hold``). A ``logic`` bench case.
   * - M13
     - C_comp reads min 207.2, typ 173.2, max 138.8 fF, every model is Output, and there are no receiving-pin, composite current or ISSO data.
     - medium
     - C_comp by value, an I/O model with the pad and sampler load and Vinl/Vinh about Vref, and composite current and ISSO tables from the same sweeps.
     - Open (``ibis_io``). The ``ibis`` bench reading every keyword back through pyibis-ami.
   * - M14
     - clk_core and clk_tx are ideal port clocks assumed to rise together, with no uncertainty, while ``gear_tx`` samples on every clk_tx edge. The ff hold slack is 4.87 ps, under the flow's own 10 ps margin, and the library corners are unlabelled.
     - medium
     - Clock uncertainty for jitter and a source-latency range for the skew between the two clocks, stated in the datasheet, with the library conditions labelled.
     - Open (``logic_clocks``). The ``flow`` bench's slack rows.
   * - M15
     - The datasheet lacks DQ-to-strobe skew and jitter, the receive input mask, latencies, pin capacitance, the allowed clock skew, power states and the driver impedance at every code and corner.
     - medium
     - Each figure from a named run.
     - Open (``datasheet_timing``).
   * - M16
     - The lane and model benches share a digest-keyed model part under ``build/model_runs``, and the flow bench reuses a finished route when a digest of its inputs matches.
     - medium
     - Remove both stores. Every bench at every corner runs its own model part, and a fault that changes the flow reruns it. Pay for it where the run costs most, with a leaner controller and threads capped at the machine's cores.
     - Fixed. ``lane.py`` runs the model part in every lane and model run, and the flow bench always runs from scratch in its own run folder, so the derate fault reruns the whole flow. The controller went from 2,518 flops and 2,527 tie cells to 1,574 and 551, and its flow from 2,243 to 1,375 CPU s (``signoff sim signoff/kradex.toml flow``, one thread). Every thread count is capped at ``nproc``. The sign-off run of commit 356457a on two cores ended ``SIGNOFF PASS`` in 103.7 minutes and 188 CPU minutes, over the 100 minutes it is held to (``ci_cpu_budget``).

The receive minors of this review are fixed as follows. The ``dly``, ``dly_switch`` and ``dly_mc`` benches load the strobe with the clock net of nine slices, each pin with its route share, and every term scales with cscale and wscale, as the lane's other-slice loads now do. The delay line's shared mux output carries 1.5 fF of route. The ``rx_strobe`` bench drives the strobe receiver at 0.2, 0.35 and 0.5 V of common mode. ``pdn_vddq``'s internal net load scales with wscale. The lane's energy per bit counts the DBI line's predriver and driver energy in proportion to its toggles against the victim's, beside one ninth of the strobe path.

Review of the receive repairs
-----------------------------

The repaired receive path (eye measure, strobe buffer, sampler output buffers, 24-fin delay line with its mismatch run) was read and rerun. Findings that are still open each have a row in ``signoff/pending`` under the key given in the last column.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The fine code pins switch the fine loads at once, while the coarse bits pass the register and switch a low phase later, so a boundary update runs the line for one pulse at index 8c going up or 8c + 15 going down. At ss one rising and one falling edge come 16.5 to 18 ps the wrong way, every eight tracking steps.
     - high
     - The pins carry the Gray code of the index, so one pin moves per step. All seven bits pass the register on the selected tap, the fine bits are decoded there and released by latches that open in the low phase in which the tap latches switch, and an off fine unit holds its load at its node's level.
     - ``dly_switch`` rows ``delay_switch_excursion`` and ``delay_switch_excursion_wire2``. The old line gave 17.88 ps at ss and 19.15 ps at ss with doubled wire loads on the new walk. The registered line gives 0.255, 0.202 and 0.421 ps at tt, ss and ff and 0.366 ps at ss with doubled wire loads.
   * - N2
     - ``dly_switch`` counts only pulses under 50 ps, jumps fine codes 0 to 7, switches every bit at one instant 340 ps apart, tries each boundary at one phase and runs at wscale 1 only.
     - high
     - Step the index by one through every coarse boundary both ways and through the three-bit fine steps, sweep the change instant over the strobe period in eight steps each way at 47/48, skew the code bits by 2 ps each, and time every output edge against its pad edge.
     - ``dly_switch`` at tt, ss, ff and ss with doubled wire loads: excursion, runts and slips, each with a row.
   * - N3
     - The sampler bench times clk to the first of q or qb to rise, while the slice's first flop reads q, which follows one NAND delay later. Read at q, a 0 takes 39.0 ps at ss and 49.8 ps at ss with doubled wire loads.
     - high
     - The sampler bench reads q on both decisions and the later of q and qb, with q loaded by two flops, over alternating and repeated decisions, and counts held outputs that move past VDD/4 and wrong decisions. The set-reset latch is replaced by an output stage in which both edges of q and qb come straight from the buffers (q raised from sbuf and lowered from rinv, qb the mirror), with a 1-fin keeper that holds the decision while both sides precharge.
     - Rows ``sampler_clkq`` (every corner), ``sampler_clkq_wire2``, ``sampler_hold``, ``sampler_decisions``, ``lane_sampler_clkq`` and ``lane_sampler_clkq_wire2``, all at most 40 ps or 0. The bench gives 19.9, 28.4 and 15.2 ps at tt, ss and ff and 35.6 ps at ss with doubled wire loads (commit 1afa7b2), where the old latch gave 28.4, 40.0, 21.7 and 51.2 ps on the same measure. The lane gives 18.17 ps at tt, 25.68 ps at ss and 32.69 ps at ss with doubled wire loads (``signoff sim signoff/kradex.toml lane``, commit 8cc4fef), where q fell at 46.30 ps before.
   * - N4
     - The skew between the two sampling phases under mismatch is never measured. With draws on the delay line alone, 16 seeds at ss put the clkb path 3.6 ps ahead of clk with a sigma of 1.1 ps.
     - medium
     - ``dly_mc`` gives the strobe receiver and both strobe buffers their own draws with the line's and prints each seed's skew at the trainable codes. The fix of the skew itself lies before the phase split (equal gate loads on both nodes of each tap, wider input stages in the line and the receiver) and is not made. The timing budget takes its phase term from this figure.
     - Row ``delay_mc_phase_skew`` (6.2 ps at ss and ff), missed: 14.10 ps at ss and 11.12 ps at ff (commit 71a1e52). Open (``kradex:spec:delay_mc_phase_skew``).
   * - N5
     - The sign-off run of commit 8c11868 took 139.4 minutes on two cores, and a clean clone of 065109a 105.8 minutes, against 100.
     - high
     - Aim each fault at a short bench, bring the mismatch run to a fixed CPU budget and publish each bench's CPU beside its limit.
     - Every fault aims at a short bench: the input-pair fault at the sampler bench (row ``sampler_decisions``, 12 wrong decisions under the patch at tt), and the dropped net derate at the fit bench, which times the placed cells on placement parasitics through the constraint and derate step it shares with the final timing (row ``fit_derate``, 0.00% under the patch). dly writes each index just ahead of the edge that takes it, so a fine index owns one strobe period, dly_switch drives its code pins without breakpoints and owns three strobe periods a change, and the mismatch run and the model's decks take looser tolerances and shorter slots. The lane's bench clocks and words set no time-step breakpoints, and its 1 TΩ node shunt costs nothing on a quiet machine. The sign-off run of commit a66b329 on two cores took 90.6 minutes and 10,694 CPU s with 5 of 5 faults caught, but stopped red on the ``pdn`` bench, which commit ba43d31 mends, and the README gives each bench's CPU beside its budget. Open (``ci_cpu_budget`` until a green two-core run, ``lane_cpu``, ``delay_mc_cpu``, ``delay_switch_cpu``): the lane's transistor part takes 3.0 to 3.7 CPU s a bit.
