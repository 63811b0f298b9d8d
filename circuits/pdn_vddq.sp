* VDDQ supply network
.subckt pdn_vddq vddq_ext vddq vss

* bump and interposer path, outside the die spread
Lbump vddq_ext bump 40p $ bump and interposer inductance
Rbump bump vddq 30m $ bump and interposer resistance

* on-die decoupling, eight damped units of 25 pF
* Give every unit its own series resistor, so that no part of the 200 pF rings with the 40 pH.
Cdec1 vddq dec1 {25p*cscale} $ 200 pF over eight units
Rdec1 dec1 vss {4*rscale} $ eight 4 ohm in parallel give 0.5 ohm, near sqrt(40p/200p)
Cpar1 dec1 vss {0.15f*cscale*wscale} $ internal net load
Cdec2 vddq dec2 {25p*cscale}
Rdec2 dec2 vss {4*rscale}
Cpar2 dec2 vss {0.15f*cscale*wscale}
Cdec3 vddq dec3 {25p*cscale}
Rdec3 dec3 vss {4*rscale}
Cpar3 dec3 vss {0.15f*cscale*wscale}
Cdec4 vddq dec4 {25p*cscale}
Rdec4 dec4 vss {4*rscale}
Cpar4 dec4 vss {0.15f*cscale*wscale}
Cdec5 vddq dec5 {25p*cscale}
Rdec5 dec5 vss {4*rscale}
Cpar5 dec5 vss {0.15f*cscale*wscale}
Cdec6 vddq dec6 {25p*cscale}
Rdec6 dec6 vss {4*rscale}
Cpar6 dec6 vss {0.15f*cscale*wscale}
Cdec7 vddq dec7 {25p*cscale}
Rdec7 dec7 vss {4*rscale}
Cpar7 dec7 vss {0.15f*cscale*wscale}
Cdec8 vddq dec8 {25p*cscale}
Rdec8 dec8 vss {4*rscale}
Cpar8 dec8 vss {0.15f*cscale*wscale}
.ends pdn_vddq
