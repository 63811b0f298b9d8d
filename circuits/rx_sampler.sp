* strongarm sampler
.subckt rx_sampler inp vref clk q qb vdd vss

* tail and input pair
* The tail is high-Vt so that it turns on late in the clk rise and off early in the fall.
* The kick that an evaluating sampler draws from vref then meets the charge that its
* precharging partner on the other phase returns (vref_kick bench).
Ntail tail clk vss vss nmos_sram l=20n nfin=48 $ 48 fins: 28.4 ps from clk to q on 20 mV at ss (sampler bench)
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
* Two inverters stand between each StrongARM output and the output drivers. A latch
* on the outputs themselves loaded them by its state, so the threshold followed the last decision.
Nim sinv outm vss vss nmos_lvt l=20n nfin=2 $ 2+4 fins: the 6-fin gate load the outputs had before
Npim sinv outm vdd vdd pmos_lvt l=20n nfin=4 $ p-heavy, trips early on the falling output
Nip rinv outp vss vss nmos_lvt l=20n nfin=2 $ matched to the outm side
Npip rinv outp vdd vdd pmos_lvt l=20n nfin=4 $ matched
Nbm sbuf sinv vss vss nmos_lvt l=20n nfin=4 $ n-heavy, its falling edge raises q
Npbm sbuf sinv vdd vdd pmos_lvt l=20n nfin=2 $ recovers while clk is low
Nbp rbuf rinv vss vss nmos_lvt l=20n nfin=4 $ matched to the outm side
Npbp rbuf rinv vdd vdd pmos_lvt l=20n nfin=2 $ matched

* output drivers
* Both edges of q and of qb come straight from the buffers, so neither output waits for
* the other. A latch gate between them put a 0 one gate behind a 1 at q, the net the slice reads.
Npq q sbuf vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: raises q into two flops and the route
Nq q rinv vss vss nmos_lvt l=20n nfin=3 $ 3 fins: lowers q as fast as the p side raises it
Npqb qb rbuf vdd vdd pmos_lvt l=20n nfin=4 $ matched to the q side
Nqb qb sinv vss vss nmos_lvt l=20n nfin=3 $ matched

* keeper
* Holds the decision while both sides precharge and every driver is off. It must stay
* weaker than the drivers, yet hold a repeated decision through the outputs' common-mode
* dip, which turns both pull-downs partly on at small overdrive (sampler bench).
Npkq q qb vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: the drivers overturn it within a few ps
Nkq q qb vss vss nmos_lvt l=20n nfin=1
Npkb qb q vdd vdd pmos_lvt l=20n nfin=1 $ matched
Nkb qb q vss vss nmos_lvt l=20n nfin=1

* internal wiring
Ctail tail vss {0.15f*cscale*wscale}
Cfp fp vss {0.15f*cscale*wscale}
Cfm fm vss {0.15f*cscale*wscale}
Coutm outm vss {0.15f*cscale*wscale}
Coutp outp vss {0.15f*cscale*wscale}
Csinv sinv vss {0.15f*cscale*wscale}
Crinv rinv vss {0.15f*cscale*wscale}
Csbuf sbuf vss {0.15f*cscale*wscale}
Crbuf rbuf vss {0.15f*cscale*wscale}
.ends rx_sampler
