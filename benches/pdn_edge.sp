Kradex VDDQ die node response to one line edge

* one rising edge of a byte current source, written by scripts/pdn.py
.include pdn_edge_stim.sp

Vvddq_ext vddq_ext 0 {vddq}
Xpdn vddq_ext vddq_die 0 pdn_vddq

.tran 1p {tstop} 0 1p

.control
set wr_singlescale
save v(vddq_die)
run
linearize v(vddq_die)
wrdata pdn_edge.txt v(vddq_die)
echo "pdn_edge_done = 1"
quit
.endc
.end
