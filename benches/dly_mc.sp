dly_mc

* flattened blocks with their threshold draws, code sources and run length, written by scripts/dly_mc.py
.include dly_mc_cells.inc
.include dly_mc_stimulus.inc

* supplies, ramped from zero
Vdd vdd 0 pwl(0 0 100p {vdd})

* far-end strobe pads, 4 GHz with 30 ps edges through 50 ohm
Vdqst src_t 0 pulse(0 {vddq} 100p 30p 30p 95p 250p)
Vdqsc src_c 0 pulse({vddq} 0 100p 30p 30p 95p 250p)
Rdqst src_t dqs_t 50
Rdqsc src_c dqs_c 50
Cpadt dqs_t 0 {150f*cscale}
Cpadc dqs_c 0 {150f*cscale}

* receiver, with a dummy matching the delay line input on clkb
Xrx dqs_t dqs_c clk clkb vdd 0 rx_strobe_mc
Cclk clk 0 {0.15f*cscale*wscale}
Cclkb clkb 0 {0.15f*cscale*wscale}
Nndum clkb_dummy clkb 0 0 nmos_lvt l=20n nfin=1
Npdum clkb_dummy clkb vdd vdd pmos_lvt l=20n nfin=1
Cdum clkb_dummy 0 {0.5f*cscale*wscale}

* delay code from the logic
Rc6 code6_src code6 1k
Rc5 code5_src code5 1k
Rc4 code4_src code4 1k
Rc3 code3_src code3 1k
Rc2 code2_src code2 1k
Rc1 code1_src code1 1k
Rc0 code0_src code0 1k

* delay line and strobe buffers
Xdl clk code6 code5 code4 code3 code2 code1 code0 dly_out dly_outb vdd 0 rx_dlyline_mc
Cdo dly_out 0 {0.15f*cscale*wscale}
Cdob dly_outb 0 {0.15f*cscale*wscale}
Xbt dly_out strobe vdd 0 rx_clkbuf_mc_t
Xbc dly_outb strobeb vdd 0 rx_clkbuf_mc_c

* strobe loads, as in the dly bench
.param slice_clk_ff=3.60f slice_clkb_ff=3.84f divider_clk_ff=1.5f
Cnett strobe 0 {(45f+0.15f)*cscale*wscale+9*(slice_clk_ff+0.15f*cscale*wscale)}
Cnetc strobeb 0 {(45f+0.15f)*cscale*wscale+9*(slice_clkb_ff+0.15f*cscale*wscale)}
Cdivt strobe 0 {divider_clk_ff}
Cdivc strobeb 0 {divider_clk_ff}

* The run starts from zero with its supply ramped, as the dly bench does. Its Newton
* tolerances are looser than the defaults, which takes 15% of the iterations off and
* moves no pooled figure by more than 0.06 ps. The dly bench keeps the defaults,
* because there the looser ones shift the delays along the line by up to 0.19 ps.
.options klu reltol=3e-3 vntol=1e-4 abstol=1e-9
* The registered code bits and the register clock show the strobe period in which each code
* is taken, and the taps give the clock's timing on each of them.
.save v(dqs_t) v(dqs_c) v(strobe) v(strobeb) v(xdl.g0) v(xdl.g1) v(xdl.g2) v(xdl.g3) v(xdl.g4) v(xdl.g5) v(xdl.g6) v(xdl.ckb) v(xdl.tap0) v(xdl.tap1) v(xdl.tap2) v(xdl.tap3) v(xdl.tap4) v(xdl.tap5) v(xdl.tap6) v(xdl.tap7) v(xdl.tap8) v(xdl.tap9) v(xdl.tap10) v(xdl.tap11) v(xdl.tap12) v(xdl.tap13) v(xdl.tap14) v(xdl.tap15)

.control
set wr_singlescale
set wr_vecnames = false
option numdgt = 7
run
wrdata dly_mc_waves.txt v(dqs_t) v(dqs_c) v(strobe) v(strobeb) v(xdl.g0) v(xdl.g1) v(xdl.g2) v(xdl.g3) v(xdl.g4) v(xdl.g5) v(xdl.g6) v(xdl.ckb) v(xdl.tap0) v(xdl.tap1) v(xdl.tap2) v(xdl.tap3) v(xdl.tap4) v(xdl.tap5) v(xdl.tap6) v(xdl.tap7) v(xdl.tap8) v(xdl.tap9) v(xdl.tap10) v(xdl.tap11) v(xdl.tap12) v(xdl.tap13) v(xdl.tap14) v(xdl.tap15)
echo "dly_mc_done = 1"
quit 0
.endc
.end
