* tx driver segment
.subckt tx_drvseg pg ng pad vddq vss
Nmpu pad pg vddq vddq pmos_slvt l=20n nfin=43 $ 43 fins: 238 ohm at vddq/2, tt. slvt keeps pull-up and pull-down closer at ss and ff than lvt
Nmpd pad ng vss vss nmos_lvt l=20n nfin=39 $ 39 fins: 238 ohm at vddq/2, tt
.ends tx_drvseg
