* receive slice, two samplers and the 1:8 flop tree
.subckt rx_slice inp vref clk clkb ck2 ck2b ck1 ck1b w0 w1 w2 w3 w4 w5 w6 w7 vdd vss

* samplers, S0 on clk and S1 on clkb
Xs0 inp vref clk s0 s0b vdd vss rx_sampler
Xs1 inp vref clkb s1 s1b vdd vss rx_sampler

* retime S0 on clkb, so that no divider edge meets it while it resolves
Xa0 s0 clkb a0 vdd vss rx_flop

* split to 2 Gb/s and align every stream to ck2b
Xpa a0 ck2 pa vdd vss rx_flop
Xps s1 ck2 ps vdd vss rx_flop
Xqa a0 ck2b qa vdd vss rx_flop
Xqs s1 ck2b qs vdd vss rx_flop
Xra pa ck2b ra vdd vss rx_flop
Xrs ps ck2b rs vdd vss rx_flop

* split to 1 Gb/s, the ck1 half held until ck1b
Xu0 ra ck1 u0 vdd vss rx_flop
Xu1 rs ck1 u1 vdd vss rx_flop
Xu2 qa ck1 u2 vdd vss rx_flop
Xu3 qs ck1 u3 vdd vss rx_flop
Xw0 u0 ck1b w0 vdd vss rx_flop
Xw1 u1 ck1b w1 vdd vss rx_flop
Xw2 u2 ck1b w2 vdd vss rx_flop
Xw3 u3 ck1b w3 vdd vss rx_flop
Xw4 ra ck1b w4 vdd vss rx_flop
Xw5 rs ck1b w5 vdd vss rx_flop
Xw6 qa ck1b w6 vdd vss rx_flop
Xw7 qs ck1b w7 vdd vss rx_flop

* internal wiring
Cs0 s0 vss {0.15f*cscale*wscale}
Cs0b s0b vss {0.15f*cscale*wscale}
Cs1 s1 vss {0.15f*cscale*wscale}
Cs1b s1b vss {0.15f*cscale*wscale}
Ca0 a0 vss {0.15f*cscale*wscale}
Cpa pa vss {0.15f*cscale*wscale}
Cps ps vss {0.15f*cscale*wscale}
Cqa qa vss {0.15f*cscale*wscale}
Cqs qs vss {0.15f*cscale*wscale}
Cra ra vss {0.15f*cscale*wscale}
Crs rs vss {0.15f*cscale*wscale}
Cu0 u0 vss {0.15f*cscale*wscale}
Cu1 u1 vss {0.15f*cscale*wscale}
Cu2 u2 vss {0.15f*cscale*wscale}
Cu3 u3 vss {0.15f*cscale*wscale}
.ends rx_slice
