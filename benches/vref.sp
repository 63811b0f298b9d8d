* vref ladder testbench

* supplies
Vdd vdd 0 {vdd}
Vq vddq 0 {vddq}

* one ladder at each code, bits tied to the rails
Vm0 vddq q0 0
X0 0 0 0 0 0 0 vr0 q0 0 rx_vref
X31 0 vdd vdd vdd vdd vdd vr31 vddq 0 rx_vref
Vm32 vddq q32 0
X32 vdd 0 0 0 0 0 vr32 q32 0 rx_vref
X33 vdd 0 0 0 0 vdd vr33 vddq 0 rx_vref
X63 vdd vdd vdd vdd vdd vdd vr63 vddq 0 rx_vref

* output resistance: the same code with 1 uA drawn
X32i vdd 0 0 0 0 0 vr32i vddq 0 rx_vref
Iout vr32i 0 1u

.control
op
let vq = v(vddq)
let err = 1e3*(v(vr32) - vq/2)
let f0 = v(vr0)/vq
let f63 = v(vr63)/vq
let step = 1e3*(v(vr63) - v(vr0))/63
let rout = (v(vr32) - v(vr32i))/1u
let iladder = 1e6*i(vm32)
print v(vr0) v(vr31) v(vr32) v(vr33) v(vr63)
echo "code32_err_mv = $&err"
echo "code0_frac = $&f0"
echo "code63_frac = $&f63"
echo "step_mv = $&step"
echo "rout_ohm = $&rout"
echo "ladder_ua = $&iladder"
.endc
.end
