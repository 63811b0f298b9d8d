* receive slice testbench
.include benches/rx_slice.inc

* supplies
Vdd vdd 0 {vdd}

* strobe phases, first clk rising edge at 250 ps
* clkb starts low with clk, so that both samplers precharge in the operating point and it
* converges with vref held at its initial condition.
Vclk clksrc 0 pulse(0 {vdd} 240p 20p 20p 105p 250p)
Vclkb clkbsrc 0 pulse(0 {vdd} 365p 20p 20p 105p 250p)
Rclk clksrc clk 200
Rclkb clkbsrc clkb 200
Cclk clk 0 {45f*cscale*wscale}
Cclkb clkb 0 {45f*cscale*wscale}

* divider phases, every edge 30 ps after a clk rising edge
Vck2 ck2src 0 pulse(0 {vdd} 270p 20p 20p 230p 500p)
Vck2b ck2bsrc 0 pulse({vdd} 0 270p 20p 20p 230p 500p)
Vck1 ck1src 0 pulse(0 {vdd} 270p 20p 20p 480p 1000p)
Vck1b ck1bsrc 0 pulse({vdd} 0 270p 20p 20p 480p 1000p)
Rck2 ck2src ck2 200
Rck2b ck2bsrc ck2b 200
Rck1 ck1src ck1 200
Rck1b ck1bsrc ck1b 200
Cck2 ck2 0 {30f*cscale*wscale}
Cck2b ck2b 0 {30f*cscale*wscale}
Cck1 ck1 0 {30f*cscale*wscale}
Cck1b ck1b 0 {30f*cscale*wscale}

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

* PRBS7 at 8 Gb/s, bit centres on the clk and clkb rising edges at the slice
Vin insrc 0 pwl(0 0 930.5p 0 960.5p {vddq} 1055.5p {vddq} 1085.5p 0 1680.5p 0
+ 1710.5p {vddq} 1930.5p {vddq} 1960.5p 0 2430.5p 0 2460.5p {vddq} 2555.5p {vddq}
+ 2585.5p 0 2680.5p 0 2710.5p {vddq} 2805.5p {vddq} 2835.5p 0 3180.5p 0 3210.5p {vddq}
+ 3680.5p {vddq} 3710.5p 0 3930.5p 0 3960.5p {vddq} 4055.5p {vddq} 4085.5p 0 4430.5p 0
+ 4460.5p {vddq} 4555.5p {vddq} 4585.5p 0 4680.5p 0 4710.5p {vddq} 4930.5p {vddq}
+ 4960.5p 0 5180.5p 0 5210.5p {vddq} 5555.5p {vddq} 5585.5p 0 5680.5p 0 5710.5p {vddq}
+ 5805.5p {vddq} 5835.5p 0 5930.5p 0 5960.5p {vddq} 6055.5p {vddq} 6085.5p 0 6305.5p 0
+ 6335.5p {vddq} 6930.5p {vddq} 6960.5p 0 7055.5p 0 7085.5p {vddq} 7180.5p {vddq}
+ 7210.5p 0 7680.5p 0 7710.5p {vddq} 8055.5p {vddq} 8085.5p 0 8430.5p 0 8460.5p {vddq}
+ 8555.5p {vddq} 8585.5p 0 8805.5p 0 8835.5p {vddq} 8930.5p {vddq} 8960.5p 0 9180.5p 0
+ 9210.5p {vddq} 9430.5p {vddq} 9460.5p 0 9555.5p 0 9585.5p {vddq} 9805.5p {vddq}
+ 9835.5p 0 9930.5p 0 9960.5p {vddq} 10055.5p {vddq} 10085.5p 0 10180.5p 0 10210.5p {vddq}
+ 10430.5p {vddq} 10460.5p 0 10555.5p 0 10585.5p {vddq} 11055.5p {vddq} 11085.5p 0
+ 11180.5p 0 11210.5p {vddq} 11430.5p {vddq} 11460.5p 0 11805.5p 0 11835.5p {vddq}
+ 12055.5p {vddq} 12085.5p 0 12180.5p 0 12210.5p {vddq} 12305.5p {vddq} 12335.5p 0
+ 12555.5p 0 12585.5p {vddq} 12680.5p {vddq} 12710.5p 0 12805.5p 0 12835.5p {vddq}
+ 13180.5p {vddq} 13210.5p 0 13305.5p 0 13335.5p {vddq} 13680.5p {vddq} 13710.5p 0
+ 13930.5p 0 13960.5p {vddq} 14180.5p {vddq} 14210.5p 0 14430.5p 0 14460.5p {vddq}
+ 14555.5p {vddq} 14585.5p 0 14680.5p 0 14710.5p {vddq} 14805.5p {vddq} 14835.5p 0
+ 14930.5p 0 14960.5p {vddq} 15055.5p {vddq} 15085.5p 0 15180.5p 0 15210.5p {vddq}
+ 16055.5p {vddq} 16085.5p 0 16805.5p 0 16835.5p {vddq} 16930.5p {vddq} 16960.5p 0)
Rin insrc inp 50
Cpad inp 0 {5f*cscale*wscale}

* slice under test, words into the logic's flops
Xslice inp vref clk clkb ck2 ck2b ck1 ck1b w0 w1 w2 w3 w4 w5 w6 w7 vdd 0 rx_slice
Cw0 w0 0 {1f*cscale*wscale}
Cw1 w1 0 {1f*cscale*wscale}
Cw2 w2 0 {1f*cscale*wscale}
Cw3 w3 0 {1f*cscale*wscale}
Cw4 w4 0 {1f*cscale*wscale}
Cw5 w5 0 {1f*cscale*wscale}
Cw6 w6 0 {1f*cscale*wscale}
Cw7 w7 0 {1f*cscale*wscale}

.tran 1p 17000p
.options maxstep=1p

.control
run
set wr_singlescale
set wr_vecnames
wrdata rx_slice_words.txt v(insrc) v(clk) v(clkb) v(ck1) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7) v(vdd) v(ck1b)
.endc
.end
