* strongarm sampler
.subckt rx_sampler inp vref clk q qb vdd vss

* tail and input pair
* The tail is high-Vt so that it turns on late in the clk rise and off early in the fall.
* The kick that an evaluating sampler draws from vref then meets the charge that its
* precharging partner on the other phase returns (vref_kick bench).
Ntail tail clk vss vss nmos_sram l=20n nfin=48 $ 48 fins: 20.1 ps to resolve 20 mV at ss (sampler bench)
Ninp fp inp tail vss nmos_slvt l=20n nfin=64 $ 64 fins: 4.4 mV offset sigma on the pair
Nref fm vref tail vss nmos_slvt l=20n nfin=64 $ matched to the inp device

* regenerative latch
Nlm outm outp fp vss nmos_slvt l=20n nfin=16 $ 16 fins: keeps the latch share of offset small
Nlp outp outm fm vss nmos_slvt l=20n nfin=16 $ matched pair
Nplm outm outp vdd vdd pmos_slvt l=20n nfin=16 $ 16 fins: offset, as the nmos pair
Nplp outp outm vdd vdd pmos_slvt l=20n nfin=16 $ matched pair

* precharge while clk is low
Nppm outm clk vdd vdd pmos_lvt l=20n nfin=4
Nppp outp clk vdd vdd pmos_lvt l=20n nfin=4
Npfm fp clk vdd vdd pmos_lvt l=20n nfin=4
Npfp fm clk vdd vdd pmos_lvt l=20n nfin=4

* output buffers
* Inverters take the StrongARM outputs, so that each output sees the same gate load
* whatever the latch holds. Loading the latch directly moved the threshold with the last decision.
Nbm sbuf outm vss vss nmos_lvt l=20n nfin=3 $ 3 fins: the 6-fin gate load the outputs had before
Npbm sbuf outm vdd vdd pmos_lvt l=20n nfin=3 $ balanced, trips near mid-rail
Nbp rbuf outp vss vss nmos_lvt l=20n nfin=3 $ matched to the outm buffer
Npbp rbuf outp vdd vdd pmos_lvt l=20n nfin=3 $ matched

* nor set-reset latch
Nq1 q rbuf vss vss nmos_lvt l=20n nfin=3 $ 3 fins: pulls down behind a 3-fin buffer
Nq2 q qb vss vss nmos_lvt l=20n nfin=3
Npq1 pq rbuf vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins: a two-high stack raises q as fast as the nand did
Npq2 q qb pq vdd pmos_lvt l=20n nfin=6 $ next to q, so pq is already high when qb falls
Nb1 qb sbuf vss vss nmos_lvt l=20n nfin=3 $ matched to the q side
Nb2 qb q vss vss nmos_lvt l=20n nfin=3
Npb1 pb sbuf vdd vdd pmos_lvt l=20n nfin=6 $ matched
Npb2 qb q pb vdd pmos_lvt l=20n nfin=6

* internal wiring
Ctail tail vss {0.15f*cscale*wscale}
Cfp fp vss {0.15f*cscale*wscale}
Cfm fm vss {0.15f*cscale*wscale}
Coutm outm vss {0.15f*cscale*wscale}
Coutp outp vss {0.15f*cscale*wscale}
Csbuf sbuf vss {0.15f*cscale*wscale}
Crbuf rbuf vss {0.15f*cscale*wscale}
Cpq pq vss {0.15f*cscale*wscale}
Cpb pb vss {0.15f*cscale*wscale}
.ends rx_sampler
