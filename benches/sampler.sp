* sampler resolution testbench

* supplies
Vdd vdd 0 {vdd}

* clock loads of the byte's other eight slices, as in the lane
.param slice_clk_ff=3.60f slice_ck2_ff=0.47f slice_ck2b_ff=0.93f
.param slice_ck1_ff=0.93f slice_ck1b_ff=1.86f logic_clk_ff=2f
.param slice_route={0.15f*cscale*wscale}

* strobe at the delay line output, a copy of its last two inverters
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

* vref at half of vddq through the ladder impedance, byte route and the byte's decoupling
Vref vrefsrc 0 {vddq/2}
Rref vrefsrc vref {1k*rscale}
Cref vref 0 {30f*cscale*wscale}
Xdec0 vref 0 rx_vref_dcap
Xdec1 vref 0 rx_vref_dcap
Xdec2 vref 0 rx_vref_dcap
Xdec3 vref 0 rx_vref_dcap
Xdec4 vref 0 rx_vref_dcap
Xdec5 vref 0 rx_vref_dcap
Xdec6 vref 0 rx_vref_dcap
Xdec7 vref 0 rx_vref_dcap
Xdec8 vref 0 rx_vref_dcap
.ic v(vref)={vddq/2}

* drive inp with +20 mV, a full 1, -20 mV and a full 0 in turn
* The sampled bits (+20 and -20 mV) land on clk rising edges, so the sampler flips every cycle.
Vin insrc 0 pwl(0 {vddq/2+0.02}
+ 47.5p {vddq/2+0.02} 77.5p {vddq} 172.5p {vddq} 202.5p {vddq/2-0.02} 297.5p {vddq/2-0.02} 327.5p 0 422.5p 0
+ 452.5p {vddq/2+0.02} 500p {vddq/2+0.02}) r=0
Rin insrc pad 50
Cpad pad 0 {5f*cscale*wscale}
Vmin pad inp 0

* sampler under test and its loads
* Tie the load flops' ck low to hold their masters open, the heavier d load.
Xs inp vref clk q qb vdd 0 rx_sampler
Xfq q 0 fq vdd 0 rx_flop
Xfqb qb 0 fqb vdd 0 rx_flop
Cq q 0 {0.15f*cscale*wscale}
Cqb qb 0 {0.15f*cscale*wscale}

.tran 0.5p 2000p
.options maxstep=1p

.control
run
meas tran vsup find v(vdd) at=10p
let vh = vsup/2

* preset every measure so that a failed one is caught
let tc4 = -1
let tq4 = -1
let tc5 = -1
let tb5 = -1
let tc6 = -1
let tq6 = -1
let tc7 = -1
let tb7 = -1
let qclk = -1
let qin = -1
let tr20 = -1
let tr80 = -1
let tf80 = -1
let tf20 = -1

* resolve on two cycles of each polarity
meas tran tc4 when v(clk)=$&vh rise=1 td=900p
meas tran tq4 when v(q)=$&vh rise=1 td=900p
meas tran tc5 when v(clk)=$&vh rise=1 td=1150p
meas tran tb5 when v(qb)=$&vh rise=1 td=1150p
meas tran tc6 when v(clk)=$&vh rise=1 td=1400p
meas tran tq6 when v(q)=$&vh rise=1 td=1400p
meas tran tc7 when v(clk)=$&vh rise=1 td=1650p
meas tran tb7 when v(qb)=$&vh rise=1 td=1650p

* strobe edges and swing at the sampler clock pin, on cycles 4 and 5
let v20 = 0.2*vsup
let v80 = 0.8*vsup
meas tran tr20 when v(clk)=$&v20 rise=1 td=900p
meas tran tr80 when v(clk)=$&v80 rise=1 td=900p
meas tran tf80 when v(clk)=$&v80 fall=1 td=$&tr80
meas tran tf20 when v(clk)=$&v20 fall=1 td=$&tr80
meas tran clkmax max v(clk) from=900p to=1400p
meas tran clkmin min v(clk) from=900p to=1400p

* charge into clk over its rising edge
let tq1 = tc6 - 50p
let tq2 = tc6 + 80p
meas tran qclk integ i(vmclk) from=$&tq1 to=$&tq2

* charge into inp over the step from +20 mV to a full 1
meas tran vi1 find v(inp) at=1540p
meas tran vi2 find v(inp) at=1610p
meas tran qin integ i(vmin) from=1540p to=1610p

let bad = 0
if tc4 < 0
  let bad = 1
end
if tq4 < 0
  let bad = 1
end
if tc5 < 0
  let bad = 1
end
if tb5 < 0
  let bad = 1
end
if tc6 < 0
  let bad = 1
end
if tq6 < 0
  let bad = 1
end
if tc7 < 0
  let bad = 1
end
if tb7 < 0
  let bad = 1
end
if qclk < 0
  let bad = 1
end
if qin < 0
  let bad = 1
end
if tr20 < 0
  let bad = 1
end
if tr80 lt tr20
  let bad = 1
end
if tf80 < 0
  let bad = 1
end
if tf20 lt tf80
  let bad = 1
end

if bad = 0
  let pos = 1e12*max(tq4 - tc4, tq6 - tc6)
  let neg = 1e12*max(tb5 - tc5, tb7 - tc7)
  let res = max(pos, neg)
  let cclk = 1e15*qclk/vsup
  let cin = 1e15*qin/(vi2 - vi1)
  let edge = 1e12*max(tr80 - tr20, tf20 - tf80)
  let reach = 100*(clkmax - clkmin)/vsup
  echo "resolve_ps = $&res"
  echo "resolve_pos_ps = $&pos"
  echo "resolve_neg_ps = $&neg"
  echo "cclk_ff = $&cclk"
  echo "cin_ff = $&cin"
  echo "strobe_edge_ps = $&edge"
  echo "strobe_reach_pct = $&reach"
else
  echo "sampler: a measure failed, no figures"
end
.endc
.end
