Kradex lane, one DQ at 8 Gb/s

* stimulus, codes and byte currents written by scripts/lane.py
.include lane_stim.sp

.include benches/tx_clocks.inc
.include benches/tx_serialiser.inc
.include benches/tx_driver.inc
.include benches/tx_strobe.inc
.include benches/rx_slice.inc

* clock loads of the byte's other eight slices, from the rx_slice and sampler benches at tt
* The figures are device gate loads. Each slice pin also carries its own route share
* (slice_route), which scales with the wire like every other route.
.param slice_clk_ff=3.60f slice_clkb_ff=3.84f slice_ck2_ff=0.47f slice_ck2b_ff=0.93f
.param slice_ck1_ff=0.93f slice_ck1b_ff=1.86f sampler_cin_ff=4.11f
.param logic_clk_ff=2f dly_in_ff=0.6f
.param slice_route={0.15f*cscale*wscale}

* transmit die supplies and meters
* The lane starts from zero and ramps its supplies, because the operating point of the
* whole byte with its latches and floating fine loads does not converge at ff.
Vvdd_tx vdd_tx 0 PWL(0 0 100p {vdd})
Vm_ser vdd_tx vdd_ser 0
Vm_ck vdd_tx vdd_ck 0
Vm_pre vdd_tx vdd_pre 0
Vm_stx vdd_tx vdd_stx 0
Vvddq_ext vddq_ext 0 PWL(0 0 100p {vddq})
Xpdn vddq_ext vddq_die 0 pdn_vddq
Vm_drv vddq_die vddq_drv 0
Vm_sdrv vddq_die vddq_sdrv 0

* receive die supplies and meters
Vvdd_rx vdd_rx 0 PWL(0 0 100p {vdd})
Vm_srx vdd_rx vdd_srx 0
Vm_rxs vdd_rx vdd_rxs 0
Vvddq_rx vddq_rx 0 PWL(0 0 100p {vddq})
Vm_vref vddq_rx vddq_ref 0

* bench clocks, differential, 50 ohm and 20 ps edges
* Behavioural sources set no breakpoints, where PULSE corners every 62.5 ps and 20 ps
* after cut the step to a tenth and cost the lane about 16% of its time points.
.func bench_phase(delay, period) {time-delay-period*floor((time-delay)/period)}
.func bench_clock(delay, high, period) {u(time-delay)*(min(max(bench_phase(delay, period)/20p, 0), 1)-min(max((bench_phase(delay, period)-20p-high)/20p, 0), 1))}
Bi1_0 s1_0 0 V={vdd}*bench_clock({t0}, 480p, 1n)
Bi1_180 s1_180 0 V={vdd}*(1-bench_clock({t0}, 480p, 1n))
Bi1_45 s1_45 0 V={vdd}*bench_clock({t0+125p}, 480p, 1n)
Bi1_225 s1_225 0 V={vdd}*(1-bench_clock({t0+125p}, 480p, 1n))
Bi1_90 s1_90 0 V={vdd}*bench_clock({t0+250p}, 480p, 1n)
Bi1_270 s1_270 0 V={vdd}*(1-bench_clock({t0+250p}, 480p, 1n))
Bi1_135 s1_135 0 V={vdd}*bench_clock({t0+375p}, 480p, 1n)
Bi1_315 s1_315 0 V={vdd}*(1-bench_clock({t0+375p}, 480p, 1n))
Bi2_0 s2_0 0 V={vdd}*bench_clock({t0}, 230p, 500p)
Bi2_180 s2_180 0 V={vdd}*(1-bench_clock({t0}, 230p, 500p))
Bi2_90 s2_90 0 V={vdd}*bench_clock({t0+125p}, 230p, 500p)
Bi2_270 s2_270 0 V={vdd}*(1-bench_clock({t0+125p}, 230p, 500p))
Bi4_0 s4_0 0 V={vdd}*bench_clock({t0}, 105p, 250p)
Bi4_180 s4_180 0 V={vdd}*(1-bench_clock({t0}, 105p, 250p))
Bi4_90 s4_90 0 V={vdd}*bench_clock({t0+62.5p}, 105p, 250p)
Bi4_270 s4_270 0 V={vdd}*(1-bench_clock({t0+62.5p}, 105p, 250p))
Rs1_0 s1_0 i1_0 50
Rs1_180 s1_180 i1_180 50
Rs1_45 s1_45 i1_45 50
Rs1_225 s1_225 i1_225 50
Rs1_90 s1_90 i1_90 50
Rs1_270 s1_270 i1_270 50
Rs1_135 s1_135 i1_135 50
Rs1_315 s1_315 i1_315 50
Rs2_0 s2_0 i2_0 50
Rs2_180 s2_180 i2_180 50
Rs2_90 s2_90 i2_90 50
Rs2_270 s2_270 i2_270 50
Rs4_0 s4_0 i4_0 50
Rs4_180 s4_180 i4_180 50
Rs4_90 s4_90 i4_90 50
Rs4_270 s4_270 i4_270 50

* clock buffers
Xclocks i1_0 i1_180 i1_45 i1_225 i1_90 i1_270 i1_135 i1_315 i2_0 i2_180 i2_90 i2_270
+ i4_0 i4_180 i4_90 i4_270 c1_0 c1_180 c1_45 c1_225 c1_90 c1_270 c1_135 c1_315
+ c2_0 c2_180 c2_90 c2_270 c4_0 c4_180 c4_90 c4_270 vdd_ck 0 tx_clocks

* victim serialiser from the logic word
Xser d0 d1 d2 d3 d4 d5 d6 d7 c1_0 c1_180 c1_45 c1_225 c1_90 c1_270 c1_135 c1_315
+ c2_0 c2_180 c2_90 c2_270 c4_90 c4_270 ser_out vdd_ser 0 tx_serialiser
Cser_out ser_out 0 {0.15f*cscale*wscale}
Cd0 d0 0 {0.15f*cscale*wscale}
Cd1 d1 0 {0.15f*cscale*wscale}
Cd2 d2 0 {0.15f*cscale*wscale}
Cd3 d3 0 {0.15f*cscale*wscale}
Cd4 d4 0 {0.15f*cscale*wscale}
Cd5 d5 0 {0.15f*cscale*wscale}
Cd6 d6 0 {0.15f*cscale*wscale}
Cd7 d7 0 {0.15f*cscale*wscale}

* victim driver at the drive code
Xdrv ser_out en0 en1 en2 en3 en4 en5 pad_near vdd_pre vddq_drv 0 tx_driver
Xpad_near pad_near 0 pad_esd

* strobe transmitter, same drive code
Xstx c4_90 c4_270 en0 en1 en2 en3 en4 en5 dqs_t_near dqs_c_near vdd_stx vddq_sdrv 0 tx_strobe
Xpad_st dqs_t_near 0 pad_esd
Xpad_sc dqs_c_near 0 pad_esd

* aggressors, 40 ohm and 30 ps edges
Ragg1 agg1_src agg1_near 40
Ragg2 agg2_src agg2_near 40
Xpad_a1 agg1_near 0 pad_esd
Xpad_a2 agg2_near 0 pad_esd

* interposer: aggressor, victim, aggressor and the strobe pair
Xchan agg1_near pad_near agg2_near agg1_far pad_far agg2_far 0 chan_interposer
Xchan_dqs dqs_t_near dqs_c_near quiet_near dqs_t_far dqs_c_far quiet_far 0 chan_interposer
Rquiet quiet_near 0 40
Xpad_q1 quiet_near 0 pad_esd
Xpad_q2 quiet_far 0 pad_esd

* far-end pads and routes to the samplers
Xpad_far pad_far 0 pad_esd
Cpad_far pad_far 0 {(5f+0.15f)*cscale*wscale}
Xpad_a1f agg1_far 0 pad_esd
Xpad_a2f agg2_far 0 pad_esd
Cagg1_far agg1_far 0 {(5f+0.15f)*cscale*wscale+2*sampler_cin_ff}
Cagg2_far agg2_far 0 {(5f+0.15f)*cscale*wscale+2*sampler_cin_ff}
Xpad_stf dqs_t_far 0 pad_esd
Xpad_scf dqs_c_far 0 pad_esd
Cdqs_t_far dqs_t_far 0 {(5f+0.15f)*cscale*wscale}
Cdqs_c_far dqs_c_far 0 {(5f+0.15f)*cscale*wscale}

* strobe receiver and delay line
Xsrx dqs_t_far dqs_c_far sclk sclkb vdd_srx 0 rx_strobe
Csclk sclk 0 {0.15f*cscale*wscale}
Csclkb sclkb 0 {0.15f*cscale*wscale+dly_in_ff}
Xdly sclk code6 code5 code4 code3 code2 code1 code0 dout doutb vdd_srx 0 rx_dlyline
Cdout dout 0 {0.15f*cscale*wscale}
Cdoutb doutb 0 {0.15f*cscale*wscale}

* strobe distribution to 18 samplers and the divider
Xbuf_t dout clk vdd_srx 0 rx_clkbuf
Xbuf_c doutb clkb vdd_srx 0 rx_clkbuf
Cclk clk 0 {(45f+0.15f)*cscale*wscale+8*(slice_clk_ff+slice_route)}
Cclkb clkb 0 {(45f+0.15f)*cscale*wscale+8*(slice_clkb_ff+slice_route)}

* byte divider
Xdiv clk rst_n ck2 ck2b ck1 ck1b vdd_srx 0 rx_div
Rrst rst_src rst_n 1k
Crst rst_n 0 {0.15f*cscale*wscale}
Cck2 ck2 0 {(30f+0.15f)*cscale*wscale+8*(slice_ck2_ff+slice_route)}
Cck2b ck2b 0 {(30f+0.15f)*cscale*wscale+8*(slice_ck2b_ff+slice_route)}
Cck1 ck1 0 {(30f+0.15f)*cscale*wscale+8*(slice_ck1_ff+slice_route)+logic_clk_ff}
Cck1b ck1b 0 {(30f+0.15f)*cscale*wscale+8*(slice_ck1b_ff+slice_route)}

* Vref ladder across the byte, decoupled beside each of the nine slices
Xvref vc5 vc4 vc3 vc2 vc1 vc0 vref vddq_ref 0 rx_vref
Xvref_dcap0 vref 0 rx_vref_dcap
Xvref_dcap1 vref 0 rx_vref_dcap
Xvref_dcap2 vref 0 rx_vref_dcap
Xvref_dcap3 vref 0 rx_vref_dcap
Xvref_dcap4 vref 0 rx_vref_dcap
Xvref_dcap5 vref 0 rx_vref_dcap
Xvref_dcap6 vref 0 rx_vref_dcap
Xvref_dcap7 vref 0 rx_vref_dcap
Xvref_dcap8 vref 0 rx_vref_dcap
Cvref vref 0 {(30f+0.15f)*cscale*wscale+16*sampler_cin_ff+8*slice_route}

* victim receive slice
Xslice pad_far vref clk clkb ck2 ck2b ck1 ck1b w0 w1 w2 w3 w4 w5 w6 w7 vdd_rxs 0 rx_slice
Cw0 w0 0 {0.15f*cscale*wscale}
Cw1 w1 0 {0.15f*cscale*wscale}
Cw2 w2 0 {0.15f*cscale*wscale}
Cw3 w3 0 {0.15f*cscale*wscale}
Cw4 w4 0 {0.15f*cscale*wscale}
Cw5 w5 0 {0.15f*cscale*wscale}
Cw6 w6 0 {0.15f*cscale*wscale}
Cw7 w7 0 {0.15f*cscale*wscale}

* Trapezoidal at 2 ps is 0.7 ps off a 1 ps reference on clock edges (gear 2.2 ps), and KLU aborts it at ff
* Give every node a 1 TOhm shunt, as the switching bench does, because without it the ff lane
* cut its step to nothing at 8.41 ns and stopped.
.options method=trap rshunt=1e12
.tran {tstep} {tstop} 0 2p uic

.control
set wr_singlescale
save v(pad_far) v(pad_near) v(clk) v(ck1) v(ck1b) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7) v(vddq_die) v(vref) v(dqs_t_far) v(dqs_c_far) vm_ser#branch vm_ck#branch vm_pre#branch vm_stx#branch vm_drv#branch vm_sdrv#branch vm_srx#branch vm_rxs#branch vm_vref#branch v(clkb) v(xslice.s0) v(xslice.s0b) v(xslice.s1) v(xslice.s1b)
run
* Put the output on the 1 ps grid, because trapezoidal steps can land two time points closer
* than the written digits resolve.
linearize v(pad_far) v(pad_near) v(clk) v(ck1) v(ck1b) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7) v(vddq_die) v(vref) v(dqs_t_far) v(dqs_c_far) vm_ser#branch vm_ck#branch vm_pre#branch vm_stx#branch vm_drv#branch vm_sdrv#branch vm_srx#branch vm_rxs#branch vm_vref#branch v(clkb) v(xslice.s0) v(xslice.s0b) v(xslice.s1) v(xslice.s1b)
wrdata lane_waves.txt v(pad_far) v(pad_near) v(clk) v(ck1) v(ck1b) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7) v(vddq_die) v(vref) v(dqs_t_far) v(dqs_c_far) vm_ser#branch vm_ck#branch vm_pre#branch vm_stx#branch vm_drv#branch vm_sdrv#branch vm_srx#branch vm_rxs#branch vm_vref#branch v(clkb) v(xslice.s0) v(xslice.s0b) v(xslice.s1) v(xslice.s1b)
echo "lane_done = 1"
quit
.endc
.end
