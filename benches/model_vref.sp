* Vref ladder table for the model

* supplies
Vdd vdd 0 {vdd}
Vq vddq 0 {vddq}

* ladder with its code from the logic, bits through 1 kohm
Vc5 c5src 0 0
Vc4 c4src 0 0
Vc3 c3src 0 0
Vc2 c2src 0 0
Vc1 c1src 0 0
Vc0 c0src 0 0
Rc5 c5src c5 1k
Rc4 c4src c4 1k
Rc3 c3src c3 1k
Rc2 c2src c2 1k
Rc1 c1src c1 1k
Rc0 c0src c0 1k
Xvref c5 c4 c3 c2 c1 c0 vref vddq 0 rx_vref
Cvref vref 0 {30f*cscale*wscale}

.control
set noaskquit
option numdgt = 7

* One operating point gives every tap of the ladder. The taps are read inside the cell,
* and the selected path is checked against them at codes 0, 32 and 63.
op
let vd = v(vdd)
set vd = "$&vd"
alter vc5 dc = $vd
op
print vref > model_vref_code32.txt
print v(xvref.t0) v(xvref.t1) v(xvref.t2) v(xvref.t3) v(xvref.t4) v(xvref.t5) v(xvref.t6) v(xvref.t7) v(xvref.t8) v(xvref.t9) v(xvref.t10) v(xvref.t11) v(xvref.t12) v(xvref.t13) v(xvref.t14) v(xvref.t15) v(xvref.t16) v(xvref.t17) v(xvref.t18) v(xvref.t19) v(xvref.t20) v(xvref.t21) v(xvref.t22) v(xvref.t23) v(xvref.t24) v(xvref.t25) v(xvref.t26) v(xvref.t27) v(xvref.t28) v(xvref.t29) v(xvref.t30) v(xvref.t31) v(xvref.t32) v(xvref.t33) v(xvref.t34) v(xvref.t35) v(xvref.t36) v(xvref.t37) v(xvref.t38) v(xvref.t39) v(xvref.t40) v(xvref.t41) v(xvref.t42) v(xvref.t43) v(xvref.t44) v(xvref.t45) v(xvref.t46) v(xvref.t47) v(xvref.t48) v(xvref.t49) v(xvref.t50) v(xvref.t51) v(xvref.t52) v(xvref.t53) v(xvref.t54) v(xvref.t55) v(xvref.t56) v(xvref.t57) v(xvref.t58) v(xvref.t59) v(xvref.t60) v(xvref.t61) v(xvref.t62) v(xvref.t63) > model_vref_taps.txt
alter vc5 dc = 0
op
print vref > model_vref_code0.txt
alter vc5 dc = $vd
alter vc4 dc = $vd
alter vc3 dc = $vd
alter vc2 dc = $vd
alter vc1 dc = $vd
alter vc0 dc = $vd
op
print vref > model_vref_code63.txt
echo "model_vref_done = 1"
quit 0
.endc
.end
