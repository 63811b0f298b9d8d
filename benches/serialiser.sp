* serialiser testbench

.include benches/tx_clocks.inc
.include benches/tx_serialiser.inc

* supplies, metered apart
Vser vdds 0 {vdd}
Vclk vddc 0 {vdd}

* differential clock sources, 20 ps edges through 50 ohm
Vs1_0 s1_0 0 PULSE(0 {vdd} 90p 20p 20p 480p 1000p)
Rs1_0 s1_0 i1_0 50
Ci1_0 i1_0 0 {0.15f*cscale*wscale}
Vs1_180 s1_180 0 PULSE(0 {vdd} 590p 20p 20p 480p 1000p)
Rs1_180 s1_180 i1_180 50
Ci1_180 i1_180 0 {0.15f*cscale*wscale}
Vs1_45 s1_45 0 PULSE(0 {vdd} 215p 20p 20p 480p 1000p)
Rs1_45 s1_45 i1_45 50
Ci1_45 i1_45 0 {0.15f*cscale*wscale}
Vs1_225 s1_225 0 PULSE(0 {vdd} 715p 20p 20p 480p 1000p)
Rs1_225 s1_225 i1_225 50
Ci1_225 i1_225 0 {0.15f*cscale*wscale}
Vs1_90 s1_90 0 PULSE(0 {vdd} 340p 20p 20p 480p 1000p)
Rs1_90 s1_90 i1_90 50
Ci1_90 i1_90 0 {0.15f*cscale*wscale}
Vs1_270 s1_270 0 PULSE(0 {vdd} 840p 20p 20p 480p 1000p)
Rs1_270 s1_270 i1_270 50
Ci1_270 i1_270 0 {0.15f*cscale*wscale}
Vs1_135 s1_135 0 PULSE(0 {vdd} 465p 20p 20p 480p 1000p)
Rs1_135 s1_135 i1_135 50
Ci1_135 i1_135 0 {0.15f*cscale*wscale}
Vs1_315 s1_315 0 PULSE(0 {vdd} 965p 20p 20p 480p 1000p)
Rs1_315 s1_315 i1_315 50
Ci1_315 i1_315 0 {0.15f*cscale*wscale}
Vs2_0 s2_0 0 PULSE(0 {vdd} 90p 20p 20p 230p 500p)
Rs2_0 s2_0 i2_0 50
Ci2_0 i2_0 0 {0.15f*cscale*wscale}
Vs2_180 s2_180 0 PULSE(0 {vdd} 340p 20p 20p 230p 500p)
Rs2_180 s2_180 i2_180 50
Ci2_180 i2_180 0 {0.15f*cscale*wscale}
Vs2_90 s2_90 0 PULSE(0 {vdd} 215p 20p 20p 230p 500p)
Rs2_90 s2_90 i2_90 50
Ci2_90 i2_90 0 {0.15f*cscale*wscale}
Vs2_270 s2_270 0 PULSE(0 {vdd} 465p 20p 20p 230p 500p)
Rs2_270 s2_270 i2_270 50
Ci2_270 i2_270 0 {0.15f*cscale*wscale}
Vs4_0 s4_0 0 PULSE(0 {vdd} 90p 20p 20p 105p 250p)
Rs4_0 s4_0 i4_0 50
Ci4_0 i4_0 0 {0.15f*cscale*wscale}
Vs4_180 s4_180 0 PULSE(0 {vdd} 215p 20p 20p 105p 250p)
Rs4_180 s4_180 i4_180 50
Ci4_180 i4_180 0 {0.15f*cscale*wscale}
Vs4_90 s4_90 0 PULSE(0 {vdd} 152.5p 20p 20p 105p 250p)
Rs4_90 s4_90 i4_90 50
Ci4_90 i4_90 0 {0.15f*cscale*wscale}
Vs4_270 s4_270 0 PULSE(0 {vdd} 27.5p 20p 20p 105p 250p)
Rs4_270 s4_270 i4_270 50
Ci4_270 i4_270 0 {0.15f*cscale*wscale}

* clock buffers
Xclocks i1_0 i1_180 i1_45 i1_225 i1_90 i1_270 i1_135 i1_315 i2_0 i2_180 i2_90 i2_270 i4_0 i4_180 i4_90 i4_270
+ c1_0 c1_180 c1_45 c1_225 c1_90 c1_270 c1_135 c1_315 c2_0 c2_180 c2_90 c2_270 c4_0 c4_180 c4_90 c4_270 vddc 0 tx_clocks

* word sources, PRBS7 from offset 0 through 300 ohm
* Word k leaves 45k ps after its 1 GHz 0 deg edge, so the eleven words sweep the
* arrival from 0 to 450 ps against the 180 deg retiming rank. Word 0 leaves on the
* second 0 deg edge, after the rank has captured one zero word from the start.
Vw0 w0 0 PWL(0 0 1090p 0 1110p {vdd} 2135p {vdd} 2155p 0 5270p 0 5290p {vdd} 6315p {vdd} 6335p 0 7360p 0 7380p {vdd} 9450p {vdd} 9470p 0 11540p 0 11560p {vdd})
Rw0 w0 d0 300
Cd0 d0 0 {0.15f*cscale*wscale}
Vw1 w1 0 PWL(0 0 1090p 0 1110p {vdd} 2135p {vdd} 2155p 0 4225p 0 4245p {vdd} 9450p {vdd} 9470p 0 10495p 0 10515p {vdd} 11540p {vdd} 11560p 0)
Rw1 w1 d1 300
Cd1 d1 0 {0.15f*cscale*wscale}
Vw2 w2 0 PWL(0 0 1090p 0 1110p {vdd} 2135p {vdd} 2155p 0 5270p 0 5290p {vdd} 6315p {vdd} 6335p 0 8405p 0 8425p {vdd} 9450p {vdd} 9470p 0 11540p 0 11560p {vdd})
Rw2 w2 d2 300
Cd2 d2 0 {0.15f*cscale*wscale}
Vw3 w3 0 PWL(0 0 1090p 0 1110p {vdd} 2135p {vdd} 2155p 0 3180p 0 3200p {vdd} 5270p {vdd} 5290p 0 6315p 0 6335p {vdd} 10495p {vdd} 10515p 0 11540p 0 11560p {vdd})
Rw3 w3 d3 300
Cd3 d3 0 {0.15f*cscale*wscale}
Vw4 w4 0 PWL(0 0 1090p 0 1110p {vdd} 2135p {vdd} 2155p 0 3180p 0 3200p {vdd} 4225p {vdd} 4245p 0 6315p 0 6335p {vdd} 7360p {vdd} 7380p 0 8405p 0 8425p {vdd} 11540p {vdd} 11560p 0)
Rw4 w4 d4 300
Cd4 d4 0 {0.15f*cscale*wscale}
Vw5 w5 0 PWL(0 0 1090p 0 1110p {vdd} 3180p {vdd} 3200p 0 5270p 0 5290p {vdd} 6315p {vdd} 6335p 0 7360p 0 7380p {vdd} 8405p {vdd} 8425p 0 9450p 0 9470p {vdd} 10495p {vdd} 10515p 0 11540p 0 11560p {vdd})
Rw5 w5 d5 300
Cd5 d5 0 {0.15f*cscale*wscale}
Vw6 w6 0 PWL(0 0 1090p 0 1110p {vdd} 2135p {vdd} 2155p 0 8405p 0 8425p {vdd} 9450p {vdd} 9470p 0)
Rw6 w6 d6 300
Cd6 d6 0 {0.15f*cscale*wscale}
Vw7 w7 0 PWL(0 0 4225p 0 4245p {vdd} 5270p {vdd} 5290p 0 6315p 0 6335p {vdd} 7360p {vdd} 7380p 0 10495p 0 10515p {vdd})
Rw7 w7 d7 300
Cd7 d7 0 {0.15f*cscale*wscale}

* serialiser
Xser d0 d1 d2 d3 d4 d5 d6 d7 c1_0 c1_180 c1_45 c1_225 c1_90 c1_270 c1_135 c1_315
+ c2_0 c2_180 c2_90 c2_270 c4_90 c4_270 y vdds 0 tx_serialiser

* six predriver inputs as the load, on their own supply
Vpre vddp 0 {vdd}
Cy y 0 {0.15f*cscale*wscale}
Xpre0 y vddp pg0 ng0 vddp 0 tx_predrv
Cpg0 pg0 0 {0.15f*cscale*wscale}
Cng0 ng0 0 {0.15f*cscale*wscale}
Xpre1 y vddp pg1 ng1 vddp 0 tx_predrv
Cpg1 pg1 0 {0.15f*cscale*wscale}
Cng1 ng1 0 {0.15f*cscale*wscale}
Xpre2 y vddp pg2 ng2 vddp 0 tx_predrv
Cpg2 pg2 0 {0.15f*cscale*wscale}
Cng2 ng2 0 {0.15f*cscale*wscale}
Xpre3 y vddp pg3 ng3 vddp 0 tx_predrv
Cpg3 pg3 0 {0.15f*cscale*wscale}
Cng3 ng3 0 {0.15f*cscale*wscale}
Xpre4 y vddp pg4 ng4 vddp 0 tx_predrv
Cpg4 pg4 0 {0.15f*cscale*wscale}
Cng4 ng4 0 {0.15f*cscale*wscale}
Xpre5 y vddp pg5 ng5 vddp 0 tx_predrv
Cpg5 pg5 0 {0.15f*cscale*wscale}
Cng5 ng5 0 {0.15f*cscale*wscale}

* A 2 ps step limit moved the flop and mux delays by at most 0.08 ps and the duty
* error by 0.04 ps against 1 ps at tt, ss and ff, for 40% less run time.
.tran 0.5p 13.3n 0 2p


.control
run

* threshold and sentinels
let vth = 0.5*v(vdds)[0]
let vdd_run = v(vdds)[0]
let fail = 0
let cq_rank_r = -1
let cq_rank_f = -1
let cq_phase_r = -1
let cq_phase_f = -1
let mux_r = -1
let mux_f = -1
let t_edge = -1
let t_first = -1
let t_r1 = -1
let t_f1 = -1
let t_r2 = -1
let t_launch_last = -1
let t_arrive_first = -1
let t_arrive_last = -1
let q_ser = 1
let q_clk = 1

* clock-to-q of the d0 rank flop and its 225 phase flop, both edges
meas tran cq_rank_r trig v(c1_180) val=$&vth rise=1 td=1.55n targ v(xser.r0) val=$&vth rise=1 td=1.55n
meas tran cq_rank_f trig v(c1_180) val=$&vth rise=1 td=2.55n targ v(xser.r0) val=$&vth fall=1 td=2.55n
meas tran cq_phase_r trig v(c1_225) val=$&vth rise=1 td=1.675n targ v(xser.p225) val=$&vth rise=1 td=1.675n
meas tran cq_phase_f trig v(c1_225) val=$&vth rise=1 td=2.675n targ v(xser.p225) val=$&vth fall=1 td=2.675n

* final mux select to output, rising and falling output
meas tran mux_r trig v(c4_90) val=$&vth rise=1 td=2.1125n targ v(y) val=$&vth rise=1 td=2.1125n
meas tran mux_f trig v(c4_90) val=$&vth fall=1 td=2.9875n targ v(y) val=$&vth fall=1 td=2.9875n

* high and low time of the buffered 4 GHz 90 deg clock
meas tran t_r1 when v(c4_90)=$&vth rise=1 td=5.1n
meas tran t_f1 when v(c4_90)=$&vth fall=1 td=$&t_r1
meas tran t_r2 when v(c4_90)=$&vth rise=1 td=$&t_f1

* latency from the 1 GHz 0 deg edge of word 0 to its first bit
meas tran t_edge when v(i1_0)=$&vth rise=1 td=1.05n
meas tran t_first when v(y)=$&vth rise=1 td=1.6n

* arrival of the first and last swept words at the rank input, both on a rising d0
meas tran t_arrive_first when v(d0)=$&vth rise=1 td=1.05n
meas tran t_launch_last when v(i1_0)=$&vth rise=1 td=11.05n
meas tran t_arrive_last when v(d0)=$&vth rise=1 td=11.05n

* supply charge over whole words
meas tran q_ser integ i(vser) from=2.1n to=8.1n
meas tran q_clk integ i(vclk) from=2.1n to=8.1n

* reject the run if any measure failed
compose checks values $&cq_rank_r $&cq_rank_f $&cq_phase_r $&cq_phase_f $&mux_r $&mux_f $&t_edge $&t_first $&t_r1 $&t_f1 $&t_r2
+ $&t_launch_last $&t_arrive_first $&t_arrive_last
if vecmin(checks) lt 0
  let fail = 1
end
if q_ser gt 0
  let fail = 1
end
if q_clk gt 0
  let fail = 1
end
if fail gt 0
  echo "serialiser bench: a measure failed, no figures"
  quit 1
end

* sample every bit at its UI centre, timed from the first bit's edge
* Every word belongs to the sweep, so the sweep counts equal the totals.
compose expected values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1
+ 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0
+ 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1
let errors = 0
let bits = 0
let sweep_errors = 0
let sweep_bits = 0
let ybit = 0
let n = 0
let word = 0
repeat 11
  let word_errors = 0
  repeat 8
    let ts = t_first + 62.5e-12 + 125e-12*n
    let ybit = 99
    meas tran ybit find v(y) at=$&ts
    if ybit gt 10
      echo "sample at $&ts failed"
      quit 1
    end
    let got = ybit gt vth
    if got ne expected[n]
      let word_errors = word_errors + 1
    end
    let n = n + 1
  end

  * count the word and name its arrival when it fails
  let errors = errors + word_errors
  let bits = bits + 8
  let sweep_errors = sweep_errors + word_errors
  let sweep_bits = sweep_bits + 8
  if word_errors gt 0
    let arrival = 45*word
    echo "word $&word arriving at $&arrival ps: $&word_errors bits wrong"
  end
  let word = word + 1
end

* figures
let clkq = 1e12*max(max(cq_rank_r, cq_rank_f), max(cq_phase_r, cq_phase_f))
let mux4 = 1e12*max(mux_r, mux_f)
let high = t_f1 - t_r1
let low = t_r2 - t_f1
let duty_err = 1e12*abs(high - low)/2
let latency = 1e12*(t_first - t_edge)
let sweep_min = 1e12*(t_arrive_first - t_edge)
let sweep_max = 1e12*(t_arrive_last - t_launch_last)
let ser_energy = -1e15*q_ser*vdd_run/6
let clk_energy = -1e15*q_clk*vdd_run/6
echo "errors = $&errors"
echo "bits = $&bits"
echo "clkq_ps = $&clkq"
echo "mux4_ps = $&mux4"
echo "duty_err_ps = $&duty_err"
echo "sweep_errors = $&sweep_errors"
echo "sweep_bits = $&sweep_bits"
echo "sweep_min_ps = $&sweep_min"
echo "sweep_max_ps = $&sweep_max"
echo "latency_ps = $&latency"
echo "ser_energy_fj = $&ser_energy"
echo "clk_energy_fj = $&clk_energy"
.endc

.end
