* tx driver, six segments
.subckt tx_driver in en0 en1 en2 en3 en4 en5 pad vdd vddq vss

* segments
Xpre0 in en0 pg0 ng0 vdd vss tx_predrv
Xseg0 pg0 ng0 pad vddq vss tx_drvseg
Xpre1 in en1 pg1 ng1 vdd vss tx_predrv
Xseg1 pg1 ng1 pad vddq vss tx_drvseg
Xpre2 in en2 pg2 ng2 vdd vss tx_predrv
Xseg2 pg2 ng2 pad vddq vss tx_drvseg
Xpre3 in en3 pg3 ng3 vdd vss tx_predrv
Xseg3 pg3 ng3 pad vddq vss tx_drvseg
Xpre4 in en4 pg4 ng4 vdd vss tx_predrv
Xseg4 pg4 ng4 pad vddq vss tx_drvseg
Xpre5 in en5 pg5 ng5 vdd vss tx_predrv
Xseg5 pg5 ng5 pad vddq vss tx_drvseg

* gate nets
Cpg0 pg0 vss {0.15f*cscale*wscale}
Cng0 ng0 vss {0.15f*cscale*wscale}
Cpg1 pg1 vss {0.15f*cscale*wscale}
Cng1 ng1 vss {0.15f*cscale*wscale}
Cpg2 pg2 vss {0.15f*cscale*wscale}
Cng2 ng2 vss {0.15f*cscale*wscale}
Cpg3 pg3 vss {0.15f*cscale*wscale}
Cng3 ng3 vss {0.15f*cscale*wscale}
Cpg4 pg4 vss {0.15f*cscale*wscale}
Cng4 ng4 vss {0.15f*cscale*wscale}
Cpg5 pg5 vss {0.15f*cscale*wscale}
Cng5 ng5 vss {0.15f*cscale*wscale}

* driver to pad route
Croute pad vss {10f*cscale*wscale}
Cpad pad vss {0.15f*cscale*wscale}
.ends tx_driver
