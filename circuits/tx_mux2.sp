* tx mux2
.subckt tx_mux2 a b s sb y vdd vss

* clocked inverter for a, on while s is high
* Select devices sit at the output so that the stack node is charged before the select edge.
Nap1 pa a vdd vdd pmos_slvt l=20n nfin=4 $ 4 fins: stack matched to the select device
Nap2 x sb pa vdd pmos_slvt l=20n nfin=4 $ 4 fins, slvt: select edge to y within 20 ps at ss
Nan2 x s na vss nmos_slvt l=20n nfin=4 $ 4 fins, slvt: as the p side
Nan1 na a vss vss nmos_slvt l=20n nfin=4 $ 4 fins: stack matched to the select device

* clocked inverter for b, on while s is low
Nbp1 pb b vdd vdd pmos_slvt l=20n nfin=4 $ as Nap1
Nbp2 x s pb vdd pmos_slvt l=20n nfin=4 $ as Nap2
Nbn2 x sb nb vss nmos_slvt l=20n nfin=4 $ as Nan2
Nbn1 nb b vss vss nmos_slvt l=20n nfin=4 $ as Nan1

* output inverter
Nyp y x vdd vdd pmos_slvt l=20n nfin=5 $ 5 fins: six predriver inputs within 20 ps at ss
Nyn y x vss vss nmos_slvt l=20n nfin=5 $ 5 fins: as the p side

* local nets
Cx x vss {0.15f*cscale*wscale}
Cpa pa vss {0.15f*cscale*wscale}
Cna na vss {0.15f*cscale*wscale}
Cpb pb vss {0.15f*cscale*wscale}
Cnb nb vss {0.15f*cscale*wscale}
.ends tx_mux2
