* strobe receiver
.subckt rx_strobe dqs_t dqs_c clk clkb vdd vss

* true amplifier, self-biased complementary pair
Nptt tailp_t bias_t vdd vdd pmos_lvt l=20n nfin=8 $ tail: common mode 0.2 to 0.5 V at ss
Np1t bias_t dqs_t tailp_t vdd pmos_lvt l=20n nfin=4 $ PMOS half carries the low common mode
Np2t amp_t dqs_c tailp_t vdd pmos_lvt l=20n nfin=4
Nn1t bias_t dqs_t tailn_t vss nmos_lvt l=20n nfin=4 $ NMOS half carries the high common mode
Nn2t amp_t dqs_c tailn_t vss nmos_lvt l=20n nfin=4
Nntt tailn_t bias_t vss vss nmos_lvt l=20n nfin=8

* complement amplifier, inputs swapped
Nptc tailp_c bias_c vdd vdd pmos_lvt l=20n nfin=8
Np1c bias_c dqs_c tailp_c vdd pmos_lvt l=20n nfin=4
Np2c amp_c dqs_t tailp_c vdd pmos_lvt l=20n nfin=4
Nn1c bias_c dqs_c tailn_c vss nmos_lvt l=20n nfin=4
Nn2c amp_c dqs_t tailn_c vss nmos_lvt l=20n nfin=4
Nntc tailn_c bias_c vss vss nmos_lvt l=20n nfin=8

* restore to full swing
Nnrt rest_t amp_t vss vss nmos_lvt l=20n nfin=2
Nprt rest_t amp_t vdd vdd pmos_lvt l=20n nfin=2
Nnrc rest_c amp_c vss vss nmos_lvt l=20n nfin=2
Nprc rest_c amp_c vdd vdd pmos_lvt l=20n nfin=2

* Weak cross-coupled pair pulls the two phases to cross at mid-rail, which
* trims the duty error left by the amplifiers.
Nnxt rest_c rest_t vss vss nmos_lvt l=20n nfin=1 $ 1 fin: a quarter of the restoring drive
Npxt rest_c rest_t vdd vdd pmos_lvt l=20n nfin=1
Nnxc rest_t rest_c vss vss nmos_lvt l=20n nfin=1
Npxc rest_t rest_c vdd vdd pmos_lvt l=20n nfin=1

* output drivers
Nnot clk rest_t vss vss nmos_lvt l=20n nfin=2 $ drives the delay line input and its dummy
Npot clk rest_t vdd vdd pmos_lvt l=20n nfin=2
Nnoc clkb rest_c vss vss nmos_lvt l=20n nfin=2
Npoc clkb rest_c vdd vdd pmos_lvt l=20n nfin=2

* local net loads
Ctailp_t tailp_t vss {0.15f*cscale*wscale}
Ctailn_t tailn_t vss {0.15f*cscale*wscale}
Cbias_t bias_t vss {0.15f*cscale*wscale}
Camp_t amp_t vss {0.15f*cscale*wscale}
Ctailp_c tailp_c vss {0.15f*cscale*wscale}
Ctailn_c tailn_c vss {0.15f*cscale*wscale}
Cbias_c bias_c vss {0.15f*cscale*wscale}
Camp_c amp_c vss {0.15f*cscale*wscale}
Crest_t rest_t vss {0.15f*cscale*wscale}
Crest_c rest_c vss {0.15f*cscale*wscale}
.ends rx_strobe
