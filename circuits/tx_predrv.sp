* tx predriver
.subckt tx_predrv in en pg ng vdd vss

* Both gate outputs are inverted from in (in high gives pg and ng low), so the
* pad follows in. Each final stage is skewed: fast to turn its device off, slow
* to turn it on, which sets the break-before-make dead time.

* buffer input and enable
Nmi1 inb in vss vss nmos_lvt l=20n nfin=1 $ 1 fin: six inputs stay near 0.5 fF (1.5 fF at mid-swing)
Nmi2 inb in vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: as above
Nme1 enb en vss vss nmos_lvt l=20n nfin=1 $ static
Nme2 enb en vdd vdd pmos_lvt l=20n nfin=1 $ static

* drive pull-up gate, pon = nor(inb, enb)
Nmu1 pon inb vss vss nmos_lvt l=20n nfin=2 $ fast fall: pull-up off early
Nmu2 pon enb vss vss nmos_lvt l=20n nfin=1 $ static
Nmu3 pon inb mu vdd pmos_lvt l=20n nfin=3 $ series rise sets pull-up turn-on
Nmu4 mu enb vdd vdd pmos_lvt l=20n nfin=3 $ static, in series with Nmu3
Nmu5 pg pon vss vss nmos_lvt l=20n nfin=3 $ weak: pull-up on late, 3 fins set dead_pu and skew
Nmu6 pg pon vdd vdd pmos_lvt l=20n nfin=10 $ strong: pull-up off early, also loads pon to trim skew

* drive pull-down gate, noff = nand(inb, en)
Nmd1 noff inb md vss nmos_lvt l=20n nfin=2 $ series fall sets pull-down turn-on
Nmd2 md en vss vss nmos_lvt l=20n nfin=2 $ static, in series with Nmd1
Nmd3 noff inb vdd vdd pmos_lvt l=20n nfin=2 $ fast rise: pull-down off early
Nmd4 noff en vdd vdd pmos_lvt l=20n nfin=1 $ static
Nmd5 ng noff vss vss nmos_lvt l=20n nfin=7 $ strong: pull-down off early, 7 fins set dead_pd and skew
Nmd6 ng noff vdd vdd pmos_lvt l=20n nfin=4 $ weak: pull-down on late

* internal loads
Cinb inb vss {0.15f*cscale*wscale}
Cenb enb vss {0.15f*cscale*wscale}
Cpon pon vss {0.15f*cscale*wscale}
Cmu mu vss {0.15f*cscale*wscale}
Cnoff noff vss {0.15f*cscale*wscale}
Cmd md vss {0.15f*cscale*wscale}
.ends tx_predrv
