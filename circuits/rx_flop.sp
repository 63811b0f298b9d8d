* deserialising flop
.subckt rx_flop d ck q vdd vss

* local clock phases
Npc1 ckn ck vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: keeps the load on the divider small
Nc1 ckn ck vss vss nmos_lvt l=20n nfin=2
Npc2 ckp ckn vdd vdd pmos_lvt l=20n nfin=2
Nc2 ckp ckn vss vss nmos_lvt l=20n nfin=2

* master, open while ck is low
Nm1 d ckn m vss nmos_lvt l=20n nfin=2
Npm1 d ckp m vdd pmos_lvt l=20n nfin=2
Npm2 mb m vdd vdd pmos_lvt l=20n nfin=2
Nm2 mb m vss vss nmos_lvt l=20n nfin=2
Npm3 mf1 mb vdd vdd pmos_lvt l=20n nfin=1
Npm4 m ckn mf1 vdd pmos_lvt l=20n nfin=1
Nm4 m ckp mf2 vss nmos_lvt l=20n nfin=1
Nm3 mf2 mb vss vss nmos_lvt l=20n nfin=1

* slave, open while ck is high
Ns1 mb ckp s vss nmos_lvt l=20n nfin=2
Nps1 mb ckn s vdd pmos_lvt l=20n nfin=2
Nps2 q s vdd vdd pmos_lvt l=20n nfin=2
Ns2 q s vss vss nmos_lvt l=20n nfin=2
Nps3 sf1 q vdd vdd pmos_lvt l=20n nfin=1
Nps4 s ckp sf1 vdd pmos_lvt l=20n nfin=1
Ns4 s ckn sf2 vss nmos_lvt l=20n nfin=1
Ns3 sf2 q vss vss nmos_lvt l=20n nfin=1

* internal wiring
Cckn ckn vss {0.15f*cscale*wscale}
Cckp ckp vss {0.15f*cscale*wscale}
Cm m vss {0.15f*cscale*wscale}
Cmb mb vss {0.15f*cscale*wscale}
Cmf1 mf1 vss {0.15f*cscale*wscale}
Cmf2 mf2 vss {0.15f*cscale*wscale}
Cs s vss {0.15f*cscale*wscale}
Csf1 sf1 vss {0.15f*cscale*wscale}
Csf2 sf2 vss {0.15f*cscale*wscale}
.ends rx_flop
