* vref decoupling unit
.subckt rx_vref_dcap vref vss
Cdec vref vss {333f*cscale} $ 333 fF: nine units put 3 pF on vref, within 3 mV at the decision instant (vref_kick bench)
.ends rx_vref_dcap
