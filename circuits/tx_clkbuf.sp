* tx clock buffer
.subckt tx_clkbuf in out vdd vss

* first stage
Nip1 mid in vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: about 0.35 fF on the 50 ohm source, fanout near 3
Nin1 mid in vss vss nmos_lvt l=20n nfin=3 $ 3 fins: equal to the p side for a centred threshold

* output stage
Nop1 out mid vdd vdd pmos_lvt l=20n nfin=10 $ 10 fins: 1 GHz 0 and 180 carry eleven clock pins and 8 fF
Non1 out mid vss vss nmos_lvt l=20n nfin=10 $ 10 fins: equal to the p side, so the two stages cancel their duty error

* local nets
Cmid mid vss {0.15f*cscale*wscale}
.ends tx_clkbuf
