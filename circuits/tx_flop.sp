* tx flop
.subckt tx_flop d ck ckb q vdd vss

* master, open while ck is low
Nmp1 d ck m1 vdd pmos_lvt l=20n nfin=2 $ 2 fins: light load on the word lines and rank outputs
Nmn1 d ckb m1 vss nmos_lvt l=20n nfin=2 $ 2 fins: matches the p side of the gate
Nmp2 m2 m1 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: drives only the slave gate and keeper
Nmn2 m2 m1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as the p side

* master keeper, on while ck is high
Nmp3 mk1 m2 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: holds m1 only, easy to overwrite
Nmp4 m1 ckb mk1 vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper stack
Nmn4 m1 ck mk2 vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper stack
Nmn3 mk2 m2 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper stack

* slave, open while ck is high
Nmp5 m2 ckb s1 vdd pmos_lvt l=20n nfin=3 $ 3 fins: the slave gate sets most of clk-q
Nmn5 m2 ck s1 vss nmos_lvt l=20n nfin=3 $ 3 fins: as the p side
Nmp6 q s1 vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: a mux or flop input and its route within 25 ps at ss
Nmn6 q s1 vss vss nmos_lvt l=20n nfin=3 $ 3 fins: as the p side

* slave keeper, on while ck is low
Nmp7 sk1 q vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: holds s1 only
Nmp8 s1 ck sk1 vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper stack
Nmn8 s1 ckb sk2 vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper stack
Nmn7 sk2 q vss vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper stack

* local nets
Cm1 m1 vss {0.15f*cscale*wscale}
Cm2 m2 vss {0.15f*cscale*wscale}
Cmk1 mk1 vss {0.15f*cscale*wscale}
Cmk2 mk2 vss {0.15f*cscale*wscale}
Cs1 s1 vss {0.15f*cscale*wscale}
Csk1 sk1 vss {0.15f*cscale*wscale}
Csk2 sk2 vss {0.15f*cscale*wscale}
.ends tx_flop
