* strobe distribution buffer
* The output stage sets the edge on the byte's clock net (about 145 fF with
* doubled wire loads), so the chain tapers up to it by about 2.5 to 3 a stage.
* The inner stages are skewed so that the falling output leads the rising one by
* about 1.6 ps at ff. A falling strobe resets the partner sampler, which returns its
* kickback charge to Vref, and it must start before the rising strobe turns on the
* evaluating sampler's tail, or Vref dips more than 3 mV at ff.
.subckt rx_clkbuf in out vdd vss
Nn1 mid1 in vss vss nmos_lvt l=20n nfin=8 $ 8 fins: keeps the delay line output load as it was
Np1 mid1 in vdd vdd pmos_lvt l=20n nfin=8
Nn2 mid2 mid1 vss vss nmos_lvt l=20n nfin=22 $ about 2.5 times the input stage, skewed to the falling output
Np2 mid2 mid1 vdd vdd pmos_lvt l=20n nfin=18
Nn3 mid3 mid2 vss vss nmos_lvt l=20n nfin=56 $ fan-out near 2.5 onto the output gates, skewed as stage 2
Np3 mid3 mid2 vdd vdd pmos_lvt l=20n nfin=72
Nn4 out mid3 vss vss nmos_lvt l=20n nfin=160 $ 160 fins: edges under 25 ps into the whole clock net at ss
Np4 out mid3 vdd vdd pmos_lvt l=20n nfin=160
Cmid1 mid1 vss {0.15f*cscale*wscale}
Cmid2 mid2 vss {0.15f*cscale*wscale}
Cmid3 mid3 vss {0.15f*cscale*wscale}
.ends rx_clkbuf
