* transistor DQ driver on the channel of the IBIS comparison

* data, enables, aggressors and stop time, written by scripts/ibis_bench.py
.include ibis_stimulus.inc
.include benches/tx_driver.inc
.include benches/ibis_channel.inc

* supplies
Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}

* segment enables: code c enables segments 0 to 2+c
Ven0 en0_src 0 {vdd}
Ven1 en1_src 0 {vdd}
Ven2 en2_src 0 {vdd}
Ven3 en3_src 0 {drive_code >= 1 ? vdd : 0}
Ven4 en4_src 0 {drive_code >= 2 ? vdd : 0}
Ven5 en5_src 0 {drive_code >= 3 ? vdd : 0}
Ren0 en0_src en0 1k
Ren1 en1_src en1 1k
Ren2 en2_src en2 1k
Ren3 en3_src en3 1k
Ren4 en4_src en4 1k
Ren5 en5_src en5 1k
Cen0 en0 0 {0.15f*cscale*wscale}
Cen1 en1 0 {0.15f*cscale*wscale}
Cen2 en2 0 {0.15f*cscale*wscale}
Cen3 en3 0 {0.15f*cscale*wscale}
Cen4 en4 0 {0.15f*cscale*wscale}
Cen5 en5 0 {0.15f*cscale*wscale}

* data through half of the IBIS deck's input chain, which drives two driver copies, so that
* the driver input edge matches its tables
Rdata src dsrc 200
Nbn1 dmid dsrc 0 0 nmos_lvt l=20n nfin=1
Nbp1 dmid dsrc vdd vdd pmos_lvt l=20n nfin=1
Nbn2 in dmid 0 0 nmos_lvt l=20n nfin=2
Nbp2 in dmid vdd vdd pmos_lvt l=20n nfin=2
Cdsrc dsrc 0 {0.15f*cscale*wscale}
Cdmid dmid 0 {0.15f*cscale*wscale}
Cin in 0 {0.15f*cscale*wscale}

* victim driver and near-end pad
Xdrv in en0 en1 en2 en3 en4 en5 pad_near vdd vddq 0 tx_driver
Xpad_near pad_near 0 pad_esd

.tran 1p {tstop} 0 1p

.control
set wr_singlescale
set wr_vecnames = false
option numdgt = 7
run
linearize v(in) v(pad_near) v(pad_far)
wrdata ibis_transistor.txt v(in) v(pad_near) v(pad_far)
echo "ibis_transistor_done = 1"
quit 0
.endc
.end
