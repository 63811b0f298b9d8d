* channel step responses for the model

* behavioural drivers, their switching waveforms and the aggressor source, written by scripts/model_params.py
* The drivers stand in for the transistor driver in this deck only: each is the pull-up and
* pull-down I-V of drive code 2 scaled by its switching coefficients, with its pad capacitance.
.include model_channel_drivers.inc

* sampler input loads of one slice, from the sampler bench at tt
.param sampler_cin_ff=4.11f

* victim driver and near-end pad
Cdrv pad_near 0 {ccomp}
Xpad_near pad_near 0 pad_esd

* aggressors, 40 ohm and 30 ps edges, the second held low
Ragg1 agg1_src agg1_near 40
Ragg2 0 agg2_near 40
Xpad_a1 agg1_near 0 pad_esd
Xpad_a2 agg2_near 0 pad_esd

* interposer
Xchan agg1_near pad_near agg2_near agg1_far pad_far agg2_far 0 chan_interposer

* far-end pads, routes and sampler inputs
Xpad_far pad_far 0 pad_esd
Cpad_far pad_far 0 {(5f+0.15f)*cscale*wscale+2*sampler_cin_ff}
Xpad_a1f agg1_far 0 pad_esd
Xpad_a2f agg2_far 0 pad_esd
Cagg1_far agg1_far 0 {(5f+0.15f)*cscale*wscale+2*sampler_cin_ff}
Cagg2_far agg2_far 0 {(5f+0.15f)*cscale*wscale+2*sampler_cin_ff}

* strobe pair on its own interposer, matched drivers, quiet third line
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

.tran 1p {tstop} 0 1p

.control
set wr_singlescale
set wr_vecnames = false
option numdgt = 7
run
linearize v(pad_near) v(pad_far) v(agg1_near) v(agg1_far) v(dqs_t_far) v(dqs_c_far)
wrdata model_channel.txt v(pad_near) v(pad_far) v(agg1_near) v(agg1_far) v(dqs_t_far) v(dqs_c_far)
echo "model_channel_done = 1"
quit 0
.endc
.end
