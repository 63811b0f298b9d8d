* strobe path taps and fine steps for the model

* strobe train, codes and the stepped receive supply, written by scripts/model_params.py
* The strobe pair is driven as in the model's channel deck, by behavioural drivers toggling
* every UI, so that the receiver sees the far-end edges that the model assumes.
.include model_dly_stimulus.inc

* strobe pair, pads and interposer
Cdrv_t dqs_t_near 0 {ccomp}
Cdrv_c dqs_c_near 0 {ccomp}
Xpad_st dqs_t_near 0 pad_esd
Xpad_sc dqs_c_near 0 pad_esd
Xchan_dqs dqs_t_near dqs_c_near quiet_near dqs_t_far dqs_c_far quiet_far 0 chan_interposer
Rquiet quiet_near 0 40
Xpad_q1 quiet_near 0 pad_esd
Xpad_q2 quiet_far 0 pad_esd
Xpad_stf dqs_t_far 0 pad_esd
Xpad_scf dqs_c_far 0 pad_esd
Cdqs_t_far dqs_t_far 0 {(5f+0.15f)*cscale*wscale}
Cdqs_c_far dqs_c_far 0 {(5f+0.15f)*cscale*wscale}

* strobe receiver and delay line, loaded as in the lane
Xsrx dqs_t_far dqs_c_far sclk sclkb vdd 0 rx_strobe
Csclk sclk 0 {0.15f*cscale*wscale}
Csclkb sclkb 0 {0.15f*cscale*wscale+0.6f}
Rc6 code6_src code6 1k
Rc5 code5_src code5 1k
Rc4 code4_src code4 1k
Rc3 code3_src code3 1k
Rc2 code2_src code2 1k
Rc1 code1_src code1 1k
Rc0 code0_src code0 1k
Xdl sclk code6 code5 code4 code3 code2 code1 code0 dout doutb vdd 0 rx_dlyline
Cdout dout 0 {0.15f*cscale*wscale}
Cdoutb doutb 0 {0.15f*cscale*wscale}

* strobe distribution: nine slices, 45 fF of route and the divider clock input
.param slice_clk_ff=3.60f slice_clkb_ff=3.84f divider_clk_ff=1.5f
Xbuf_t dout clk vdd 0 rx_clkbuf
Xbuf_c doutb clkb vdd 0 rx_clkbuf
Cclk clk 0 {(45f+0.15f)*cscale*wscale+9*slice_clk_ff+divider_clk_ff}
Cclkb clkb 0 {(45f+0.15f)*cscale*wscale+9*slice_clkb_ff}

* The taps are probed inside the line, so that each edge of the train can be followed
* down the whole coarse chain. The deck starts from zero with its supply ramped by the
* stimulus, because the operating point of the line takes longer than the whole transient.
.tran 1p {tstop} 0 2p uic

.control
set wr_singlescale
set wr_vecnames = false
option numdgt = 7
run
linearize v(vdd) v(dqs_t_far) v(dqs_c_far) v(clk) v(clkb) v(xdl.tap0) v(xdl.tap1) v(xdl.tap2) v(xdl.tap3) v(xdl.tap4) v(xdl.tap5) v(xdl.tap6) v(xdl.tap7) v(xdl.tap8) v(xdl.tap9) v(xdl.tap10) v(xdl.tap11) v(xdl.tap12) v(xdl.tap13) v(xdl.tap14) v(xdl.tap15)
wrdata model_dly.txt v(vdd) v(dqs_t_far) v(dqs_c_far) v(clk) v(clkb) v(xdl.tap0) v(xdl.tap1) v(xdl.tap2) v(xdl.tap3) v(xdl.tap4) v(xdl.tap5) v(xdl.tap6) v(xdl.tap7) v(xdl.tap8) v(xdl.tap9) v(xdl.tap10) v(xdl.tap11) v(xdl.tap12) v(xdl.tap13) v(xdl.tap14) v(xdl.tap15)
echo "model_dly_done = 1"
quit 0
.endc
.end
