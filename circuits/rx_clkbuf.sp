* strobe distribution buffer
.subckt rx_clkbuf in out vdd vss
Nn1 mid in vss vss nmos_lvt l=20n nfin=8 $ 8 fins: a quarter of the output stage
Np1 mid in vdd vdd pmos_lvt l=20n nfin=8
Nn2 out mid vss vss nmos_lvt l=20n nfin=32 $ 32 fins: sharp edges into 70 fF of samplers and route, 115 fF at doubled wire
Np2 out mid vdd vdd pmos_lvt l=20n nfin=32
Cmid mid vss {0.15f*cscale*wscale}
.ends rx_clkbuf
