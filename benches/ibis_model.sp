* IBIS-driven DQ driver on the channel of the IBIS comparison

* behavioural victim driver from the IBIS tables, aggressors and stop time, written by scripts/ibis_bench.py
* The driver's input edges are those of the transistor run, and its C_comp holds the pad.
.include ibis_stimulus.inc
.include benches/ibis_channel.inc

Cdrv pad_near 0 {ccomp}

.tran 1p {tstop} 0 1p

.control
set wr_singlescale
set wr_vecnames = false
option numdgt = 7
run
linearize v(pad_near) v(pad_far)
wrdata ibis_model.txt v(pad_near) v(pad_far)
echo "ibis_model_done = 1"
quit 0
.endc
.end
