* sampler offset, resolution and aperture for the model

* supplies
Vdd vdd 0 {vdd}

* clock loads of the byte's other eight slices, as in the lane
.param slice_clk_ff=3.60f slice_ck2_ff=0.47f slice_ck2b_ff=0.93f
.param slice_ck1_ff=0.93f slice_ck1b_ff=1.86f logic_clk_ff=2f
.param slice_route={0.15f*cscale*wscale}

* strobe at the delay line output, a copy of its last two inverters, as in the sampler
* bench, crossing mid-rail near 250 ps and every 250 ps
Vclk clksrc 0 pulse(0 {vdd} 195p 20p 20p 105p 250p)
Rclk clksrc clkin 100
Npsplit split clkin vdd vdd pmos_lvt l=20n nfin=1
Nnsplit split clkin 0 0 nmos_lvt l=20n nfin=1
Npout dout split vdd vdd pmos_lvt l=20n nfin=4
Nnout dout split 0 0 nmos_lvt l=20n nfin=4
Csplit split 0 {0.15f*cscale*wscale}
Cdout dout 0 {0.15f*cscale*wscale}

* strobe buffer into the byte's clock net, with the byte divider on it
* The sampler's own clock pin sits behind a meter, and the route and other slices on the net.
Xbuf dout clknet vdd 0 rx_clkbuf
Cclk clknet 0 {(45f+0.15f)*cscale*wscale+8*(slice_clk_ff+slice_route)}
Vmclk clknet clk 0
Vrst rstsrc 0 pwl(0 0 300p 0 325p {vdd})
Rrst rstsrc rst_n 1k
Crst rst_n 0 {0.15f*cscale*wscale}
Xdiv clknet rst_n ck2 ck2b ck1 ck1b vdd 0 rx_div
* The divider outputs carry the flops of all nine slices, since no slice is in this bench.
Cck2 ck2 0 {(30f+0.15f)*cscale*wscale+9*(slice_ck2_ff+slice_route)}
Cck2b ck2b 0 {(30f+0.15f)*cscale*wscale+9*(slice_ck2b_ff+slice_route)}
Cck1 ck1 0 {(30f+0.15f)*cscale*wscale+9*(slice_ck1_ff+slice_route)+logic_clk_ff}
Cck1b ck1b 0 {(30f+0.15f)*cscale*wscale+9*(slice_ck1b_ff+slice_route)}

* vref through the ladder impedance, byte route and one decoupling unit
Vref vrefsrc 0 {vddq/2}
Rref vrefsrc vref {1k*rscale}
Cref vref 0 {30f*cscale*wscale}
Xdcap vref 0 rx_vref_dcap
.ic v(vref)={vddq/2}

* input through 50 ohm into a far-end pad, levels in mV about vddq/2: early then late
* (stepping at step_ps) for the first clock edge, then one level a cycle
.param early=30 late=30 step_ps=100
.param level1=-30 level2=15 level3=-15 level4=30 level5=-30
Vin insrc 0 pwl(0 {vddq/2+early*1m}
+ {step_ps*1p-5p} {vddq/2+early*1m} {step_ps*1p+5p} {vddq/2+late*1m}
+ 300p {vddq/2+late*1m} 310p {vddq/2+level1*1m} 550p {vddq/2+level1*1m} 560p {vddq/2+level2*1m}
+ 800p {vddq/2+level2*1m} 810p {vddq/2+level3*1m} 1050p {vddq/2+level3*1m} 1060p {vddq/2+level4*1m}
+ 1300p {vddq/2+level4*1m} 1310p {vddq/2+level5*1m} 10n {vddq/2+level5*1m})
Rin insrc pad 50
Xpad pad 0 pad_esd
Cpad pad 0 {(5f+0.15f)*cscale*wscale}

* sampler under test, loaded as S0 in the receive slice
Xs pad vref clk q qb vdd 0 rx_sampler
Xfq q clkb fq vdd 0 rx_flop
Vclkb clkb 0 0
Cq q 0 {0.15f*cscale*wscale}
Cqb qb 0 {0.15f*cscale*wscale}

.options maxstep=2p

.control
set noaskquit
set wr_singlescale
set wr_vecnames = false
option numdgt = 7

* resolution: alternating decisions of 30 and 15 mV on edges 2 to 5
tran 1p 1550p
linearize v(clk) v(q) v(qb) v(pad) v(vref)
wrdata model_sampler_resolve.txt v(clk) v(q) v(qb) v(pad) v(vref)

* Each analysis opens a new plot, so the loop state is kept in shell variables.

* polarity: the output that is high after the +15 mV edge
* Read it well before the next edge, because at ff the strobe buffer clocks edge 4
* and the sampler resolves it before 1000 ps.
set pol = 1
meas tran q3 find v(q) at=900p
meas tran b3 find v(qb) at=900p
if b3 gt q3
  set pol = -1
end

* offset: bisect the level of edge 2 after a decision of either sign on edge 1
* The search ends sit on the 0.5 mV grid of a 32 mV search, and the script fails a
* threshold that lands on an end.
alterparam level2 = 30
alterparam level3 = 30
alterparam level4 = 30
alterparam level5 = 30
echo "# history_mv threshold_mv" > model_sampler_offset.txt
foreach history -30 30
  alterparam early = $history
  alterparam late = $history
  set lo = -8
  set hi = 8
  repeat 5
    let mid = ($lo + $hi) / 2
    set mid = "$&mid"
    alterparam level1 = $mid
    reset
    tran 1p 700p
    meas tran vq find v(q) at=680p
    meas tran vb find v(qb) at=680p
    let up = $pol * (vq - vb)
    if up gt 0
      set hi = $mid
    else
      set lo = $mid
    end
  end
  let threshold = ($lo + $hi) / 2
  echo "$history $&threshold" >> model_sampler_offset.txt
end

* sampling instant and aperture: bisect the time of a step on the first clock edge,
* from -A to +A both ways and from -A to +3A and -3A to +A, with A well above the hysteresis
alterparam level1 = 30
echo "# early_mv late_mv low_ps high_ps last_ps" > model_sampler_aperture.txt
foreach case 0 1 2 3
  set a_early = -30
  set a_late = 30
  if $case = 1
    set a_early = 30
    set a_late = -30
  end
  if $case = 2
    set a_early = -20
    set a_late = 60
  end
  if $case = 3
    set a_early = -60
    set a_late = 20
  end
  alterparam early = $a_early
  alterparam late = $a_late
  set lo = 214
  set hi = 294
  repeat 6
    let mid = ($lo + $hi) / 2
    set mid = "$&mid"
    alterparam step_ps = $mid
    reset
    tran 1p 420p
    meas tran vq find v(q) at=400p
    meas tran vb find v(qb) at=400p
    * a decision that follows the early level means the step came after the instant
    let early_won = $pol * (vq - vb) * $a_early
    if early_won gt 0
      set hi = $mid
    else
      set lo = $mid
    end
  end
  echo "$a_early $a_late $lo $hi $mid" >> model_sampler_aperture.txt
  linearize v(clk) v(pad)
  wrdata model_sampler_step_$case v(clk) v(pad)
end

echo "model_sampler_done = 1"
quit 0
.endc
.end
