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
     - ``vref`` bench (code 32 error at every corner); the lane prints the Vref it used beside the eye's vertical centre. Logic-bench cases with a tall and a shifted eye are *pending*.
   * - R2
     - The logic launching on 1 GHz 0° and the 45° phase flop capturing 125 ps later leaves 37 to 65 ps of negative slack at ss.
     - high
     - A retiming rank of eight ``tx_flop`` on the 1 GHz 180° edge, with the phase flops taking its bits in rotated order, gives the logic 500 ps.
     - The rank is in the lane and in the ``serialiser`` bench at every corner. The flow's SDC against the rank and an arrival sweep from 0 to 450 ps are *pending*.
   * - R3
     - Framing once at the mid code before the sweep times out for about 40% of strobe insertion delays, code jumps make runts, and a self-synchronising checker passes every slip.
     - high
     - Sweep delay first, then Vref, then frame and verify with a lockstep compare; one code step at a time; Gray-coded coarse select; centre the widest run that touches neither end.
     - Gray-coded coarse field in ``rx_dlyline`` and the ``dly`` bench, which sweeps in that code. Model and logic cases are *pending*.
   * - R4
     - Nine free-running divide-by-4 dividers without reset agree with probability 4^-8, so DBI decode uses the wrong flag and training times out.
     - high
     - One resettable byte divider ``rx_div``, reset released on the delayed strobe, driving all nine slices and the logic.
     - ``rx_div`` bench from two initial states (phase errors must be 0) and the lane, whose one divider clocks the slice. The Icarus reset test and the model case with the DBI lane 2 UI off are *pending*.
   * - R5
     - Only part of the 200 pF damped leaves Q near 5 at ff, and the legal DBI-on byte 0x00, 0x0F, 0xFF, 0xF0 rings it to about 60 mV.
     - high
     - The whole 200 pF as eight damped units with 0.5 Ω of series resistance in all (``pdn_vddq``).
     - ``pdn_z`` bench (peak impedance below 0.8 Ω at every corner) and the lane, which feeds every driver through ``pdn_vddq`` with the byte's other eight lines as current sources. The ``pdn`` bench with the searched worst byte is *pending*.
   * - R6
     - Energy from every supply counts the eight bench-source lines and both strobe drivers, about 1.6 pJ/bit.
     - high
     - Zero-volt meters on the victim's blocks and on the strobe path, on the die side of the supply network; one ninth of the strobe path; bench sources and decoupling left out.
     - ``tests/test_measure.py`` (victim 1 pC, strobe 9 pC, bench sources 8 pC) and the lane's energy figure at tt.
   * - R7
     - 32-fin input devices give a true offset sigma of 7.9 mV, so a 64-sample estimate fails the 8 mV row about 43% of the time.
     - high
     - Input devices of 64 fins or more and latch pairs of 16 or more, for about 6 mV.
     - ``rx_sampler`` sizes. The ``sampler_mc`` bench at 64 seeds and the long recorded run are *pending*.
   * - R8
     - The width budget summed to exactly 75 ps and left out rise and fall skew; a channel scaled with the die spread is 2.48 dB at ss and 1.58 dB at ff.
     - medium
     - Pad rise and fall delays matched within 2 ps at every corner, 5 ps of width margin kept, and the interposer ladder exempt from the die spread.
     - ``channel`` bench (2.0 ± 0.1 dB at every corner) and ``driver`` bench (rise minus fall delay at every corner). The planted dead-time fault that must fail the eye width at ss is *pending*.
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
     - *pending*: the training sequencer and a model run at ff with the strobe skew stepped across a whole UI.
   * - S2
     - A PRBS compare cannot find the word boundary. A reference seeded from the received bits passes every slip, and a free-running one mistakes a latency error for a slip, because 128 bits is one more than the PRBS7 period.
     - high
     - Frame on a repeated marker word with a single one in 16 UI, then verify with PRBS.
     - *pending*: gear_rx and a logic-bench case that compares user words from all 16 starting phases of the divider.
   * - S3
     - Slice outputs launched on ck1 change one clock-to-output after the edge on which the logic, behind its clock tree, captures them.
     - high
     - The slice launches its word on ck1b, half a period from the logic's capture edge. The flow's SDC must use the flops' real minimum and maximum delays.
     - ``rx_slice`` bench, row ``slice_word_hold`` (the words change about 520 ps after the ck1 edge at tt). The SDC is *pending*.
   * - S4
     - A binary coarse code going from 0111 to 1000 can be sampled as 1111 while its bits cross into the strobe domain, so the tap jumps eight places at once. Error counts read bit by bit can be taken as zero at a failing code.
     - high
     - The coarse field of the delay code is Gray-coded, so one bit changes per step. Error counts are frozen in the receive domain and read after a synchronised done flag.
     - ``rx_dlyline`` decodes the Gray field, and the ``dly`` bench sweeps all 128 codes in that code. The count handshake is *pending*.
