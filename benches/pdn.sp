Kradex VDDQ bounce, transistor victim and strobe with the byte currents

* stream, aggressors and byte currents written by scripts/pdn.py
.include pdn_stim.sp

.include benches/tx_driver.inc
.include benches/tx_strobe.inc

* input loads of the next stages, from the sampler bench and the receiver and mux sizes
* A sampler input is 4.11 fF for 64 fins, so a fin is taken as 0.064 fF below.
.param sampler_cin_ff=4.11f
.param strobe_rx_ff=1f $ 16 input fins of rx_strobe on each strobe line
.param mux_select_ff=4.6f $ 8 select fins in each of the nine data lines' final muxes

* supplies
* Ramp the supplies from zero, because the operating point at ff leaves the strobe
* transmitter in a state whose first clock edge stops the transient.
Vvdd vdd 0 PWL(0 0 100p {vdd})
Vvddq_ext vddq_ext 0 PWL(0 0 100p {vddq})
Xpdn vddq_ext vddq_die 0 pdn_vddq
Vm_drv vddq_die vddq_drv 0
Vm_sdrv vddq_die vddq_sdrv 0

* 4 GHz clocks, differential, 50 ohm and 20 ps edges
Vi4_90 s4_90 0 PULSE(0 {vdd} {t0+62.5p} 20p 20p 105p 250p)
Vi4_270 s4_270 0 PULSE({vdd} 0 {t0+62.5p} 20p 20p 105p 250p)
Rs4_90 s4_90 i4_90 50
Rs4_270 s4_270 i4_270 50
Ci4_90 i4_90 0 {0.15f*cscale*wscale}
Ci4_270 i4_270 0 {0.15f*cscale*wscale}
Xbuf4_90 i4_90 c4_90 vdd 0 tx_clkbuf
Xbuf4_270 i4_270 c4_270 vdd 0 tx_clkbuf
Croute4_90 c4_90 0 {(4f+0.15f)*cscale*wscale+mux_select_ff}
Croute4_270 c4_270 0 {(4f+0.15f)*cscale*wscale+mux_select_ff}

* drive code 2
Ren0 vdd en0 1k
Ren1 vdd en1 1k
Ren2 vdd en2 1k
Ren3 vdd en3 1k
Ren4 vdd en4 1k
Ren5 en5 0 1k
Cen0 en0 0 {0.15f*cscale*wscale}
Cen1 en1 0 {0.15f*cscale*wscale}
Cen2 en2 0 {0.15f*cscale*wscale}
Cen3 en3 0 {0.15f*cscale*wscale}
Cen4 en4 0 {0.15f*cscale*wscale}
Cen5 en5 0 {0.15f*cscale*wscale}

* victim data through 100 ohm and a buffer pair, as in the driver bench
Rdata dsrc dbuf 100
Nbn1 dmid dbuf 0 0 nmos_lvt l=20n nfin=2
Nbp1 dmid dbuf vdd vdd pmos_lvt l=20n nfin=2
Nbn2 din dmid 0 0 nmos_lvt l=20n nfin=2
Nbp2 din dmid vdd vdd pmos_lvt l=20n nfin=2
Cdbuf dbuf 0 {0.15f*cscale*wscale}
Cdmid dmid 0 {0.15f*cscale*wscale}
Cdin din 0 {0.15f*cscale*wscale}

* victim driver and strobe transmitter on the die node
Xdrv din en0 en1 en2 en3 en4 en5 pad_near vdd vddq_drv 0 tx_driver
Xpad_near pad_near 0 pad_esd
Xstx c4_90 c4_270 en0 en1 en2 en3 en4 en5 dqs_t_near dqs_c_near vdd vddq_sdrv 0 tx_strobe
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

* far-end pads with their routes and receiver inputs
Xpad_far pad_far 0 pad_esd
Cpad_far pad_far 0 {(5f+0.15f)*cscale*wscale+2*sampler_cin_ff}
Xpad_a1f agg1_far 0 pad_esd
Xpad_a2f agg2_far 0 pad_esd
Cagg1_far agg1_far 0 {(5f+0.15f)*cscale*wscale+2*sampler_cin_ff}
Cagg2_far agg2_far 0 {(5f+0.15f)*cscale*wscale+2*sampler_cin_ff}
Xpad_stf dqs_t_far 0 pad_esd
Xpad_scf dqs_c_far 0 pad_esd
Cdqs_t_far dqs_t_far 0 {(5f+0.15f)*cscale*wscale+strobe_rx_ff}
Cdqs_c_far dqs_c_far 0 {(5f+0.15f)*cscale*wscale+strobe_rx_ff}

* A trtol of 10 saves about a fifth of the time points and moves no figure by more than 0.05 mV.
* Looser settings (trtol 25, or chgtol 1e-13) stopped the transient at a strobe edge.
.options method=trap trtol=10
.tran 1p {tstop} 0 10p uic

.control
set wr_singlescale
save v(vddq_die) v(din) vm_drv#branch vm_sdrv#branch
run
linearize v(vddq_die) v(din) vm_drv#branch vm_sdrv#branch
wrdata pdn_waves.txt v(vddq_die) v(din) vm_drv#branch vm_sdrv#branch
echo "pdn_done = 1"
quit
.endc
.end
