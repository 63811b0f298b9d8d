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

* drive inp with 20 mV about vref on each clk rising edge, a full-swing bit between
* The sampled bits alternate on edges 1 to 7, repeat as 1 on edges 7 to 9 and as 0 on
* edges 10 to 12, and end on a 1. The full-swing bits between alternate 1 and 0.
.param up={vddq/2+0.02} down={vddq/2-0.02} one={vddq} zero=0
Vin insrc 0 pwl(0 {up}
+ 297.5p {up} 327.5p {one} 422.5p {one} 452.5p {down}
+ 547.5p {down} 577.5p {zero} 672.5p {zero} 702.5p {up}
+ 797.5p {up} 827.5p {one} 922.5p {one} 952.5p {down}
+ 1047.5p {down} 1077.5p {zero} 1172.5p {zero} 1202.5p {up}
+ 1297.5p {up} 1327.5p {one} 1422.5p {one} 1452.5p {down}
+ 1547.5p {down} 1577.5p {zero} 1672.5p {zero} 1702.5p {up}
+ 1797.5p {up} 1827.5p {one} 1922.5p {one} 1952.5p {up}
+ 2047.5p {up} 2077.5p {zero} 2172.5p {zero} 2202.5p {up}
+ 2297.5p {up} 2327.5p {one} 2422.5p {one} 2452.5p {down}
+ 2547.5p {down} 2577.5p {zero} 2672.5p {zero} 2702.5p {down}
+ 2797.5p {down} 2827.5p {one} 2922.5p {one} 2952.5p {down}
+ 3047.5p {down} 3077.5p {zero} 3172.5p {zero} 3202.5p {up}
+ 3297.5p {up} 3327.5p {one} 3500p {one})
Rin insrc pad 50
Cpad pad 0 {5f*cscale*wscale}
Vmin pad inp 0

* sampler under test, loaded as S1 in the receive slice
* q carries two flops and qb only its route. Tie the flops' ck low to hold their masters
* open, the heavier d load.
Xs inp vref clk q qb vdd 0 rx_sampler
Xfq1 q 0 fq1 vdd 0 rx_flop
Xfq2 q 0 fq2 vdd 0 rx_flop
Cq q 0 {0.15f*cscale*wscale}
Cqb qb 0 {0.15f*cscale*wscale}

.tran 0.5p 3500p
.options maxstep=1p

.control
run

* measures, apart so that the tests can run them on known waveforms
.include benches/sampler_measure.inc
.endc
.end
