* victim channel for the IBIS comparison

* sampler input loads of one slice, from the sampler bench at tt
.param sampler_cin_ff=4.11f

* aggressors, 40 ohm and 30 ps edges
Ragg1 agg1_src agg1_near 40
Ragg2 agg2_src agg2_near 40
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
