* byte divider of the delayed strobe
.subckt rx_div ck rst_n ck2 ck2b ck1 ck1b vdd vss

* local clock
* The pass gates take ck itself on their true side, because the strobe buffer
* drives it hard, and one local inverter makes the other side.
Nn1 ckl_b ck vss vss nmos_lvt l=20n nfin=6 $ 6 fins: ten pass gates
Np2 ckl_b ck vdd vdd pmos_lvt l=20n nfin=6

* reset synchroniser
* Clear is asserted at once and released two ck edges later, so that the
* divider starts a fixed count of ck edges after rst_n rises.
Nn3 rst rst_n vss vss nmos_lvt l=20n nfin=1
Np4 rst rst_n vdd vdd pmos_lvt l=20n nfin=1
Nn5 sync1_m ckl_b rst_n vss nmos_lvt l=20n nfin=1 $ same flop throughout, 1 fin
Np6 sync1_m ck rst_n vdd pmos_lvt l=20n nfin=1
Nn7 sync1_mb sync1_m vss vss nmos_lvt l=20n nfin=1
Np8 sync1_mb sync1_m vdd vdd pmos_lvt l=20n nfin=1
Nn9 sync1_mf sync1_mb vss vss nmos_lvt l=20n nfin=1 $ keeper
Np10 sync1_mf sync1_mb vdd vdd pmos_lvt l=20n nfin=1
Nn11 sync1_m ck sync1_mf vss nmos_lvt l=20n nfin=1
Np12 sync1_m ckl_b sync1_mf vdd pmos_lvt l=20n nfin=1
Nn13 sync1_qb ck sync1_mb vss nmos_lvt l=20n nfin=1
Np14 sync1_qb ckl_b sync1_mb vdd pmos_lvt l=20n nfin=1
Np15 sync1_q sync1_qb sync1_q_s0 vdd pmos_lvt l=20n nfin=2
Np16 sync1_q_s0 rst vdd vdd pmos_lvt l=20n nfin=2
Nn17 sync1_q sync1_qb vss vss nmos_lvt l=20n nfin=1
Nn18 sync1_q rst vss vss nmos_lvt l=20n nfin=1
Nn19 sync1_sf sync1_q vss vss nmos_lvt l=20n nfin=1
Np20 sync1_sf sync1_q vdd vdd pmos_lvt l=20n nfin=1
Nn21 sync1_qb ckl_b sync1_sf vss nmos_lvt l=20n nfin=1
Np22 sync1_qb ck sync1_sf vdd pmos_lvt l=20n nfin=1
Nn23 sync2_m ckl_b sync1_q vss nmos_lvt l=20n nfin=1
Np24 sync2_m ck sync1_q vdd pmos_lvt l=20n nfin=1
Nn25 sync2_mb sync2_m vss vss nmos_lvt l=20n nfin=1
Np26 sync2_mb sync2_m vdd vdd pmos_lvt l=20n nfin=1
Nn27 sync2_mf sync2_mb vss vss nmos_lvt l=20n nfin=1
Np28 sync2_mf sync2_mb vdd vdd pmos_lvt l=20n nfin=1
Nn29 sync2_m ck sync2_mf vss nmos_lvt l=20n nfin=1
Np30 sync2_m ckl_b sync2_mf vdd pmos_lvt l=20n nfin=1
Nn31 sync2_qb ck sync2_mb vss nmos_lvt l=20n nfin=1
Np32 sync2_qb ckl_b sync2_mb vdd pmos_lvt l=20n nfin=1
Np33 sync2_q sync2_qb sync2_q_s0 vdd pmos_lvt l=20n nfin=2
Np34 sync2_q_s0 rst vdd vdd pmos_lvt l=20n nfin=2
Nn35 sync2_q sync2_qb vss vss nmos_lvt l=20n nfin=1
Nn36 sync2_q rst vss vss nmos_lvt l=20n nfin=1
Nn37 sync2_sf sync2_q vss vss nmos_lvt l=20n nfin=1
Np38 sync2_sf sync2_q vdd vdd pmos_lvt l=20n nfin=1
Nn39 sync2_qb ckl_b sync2_sf vss nmos_lvt l=20n nfin=1
Np40 sync2_qb ck sync2_sf vdd pmos_lvt l=20n nfin=1
Nn41 run_b sync2_q vss vss nmos_lvt l=20n nfin=1
Np42 run_b sync2_q vdd vdd pmos_lvt l=20n nfin=1

* divide by two
Np43 half_d half_q half_d_s0 vdd pmos_lvt l=20n nfin=2
Np44 half_d_s0 run_b vdd vdd pmos_lvt l=20n nfin=2
Nn45 half_d half_q vss vss nmos_lvt l=20n nfin=1
Nn46 half_d run_b vss vss nmos_lvt l=20n nfin=1
Nn47 half_m ckl_b half_d vss nmos_lvt l=20n nfin=1
Np48 half_m ck half_d vdd pmos_lvt l=20n nfin=1
Nn49 half_mb half_m vss vss nmos_lvt l=20n nfin=3 $ 3 fins: the slave node drives a 6-fin output buffer
Np50 half_mb half_m vdd vdd pmos_lvt l=20n nfin=3
Nn51 half_mf half_mb vss vss nmos_lvt l=20n nfin=1
Np52 half_mf half_mb vdd vdd pmos_lvt l=20n nfin=1
Nn53 half_m ck half_mf vss nmos_lvt l=20n nfin=1
Np54 half_m ckl_b half_mf vdd pmos_lvt l=20n nfin=1
Nn55 half_qb ck half_mb vss nmos_lvt l=20n nfin=2
Np56 half_qb ckl_b half_mb vdd pmos_lvt l=20n nfin=2
Nn57 half_q half_qb vss vss nmos_lvt l=20n nfin=3
Np58 half_q half_qb vdd vdd pmos_lvt l=20n nfin=3
Nn59 half_sf half_q vss vss nmos_lvt l=20n nfin=1
Np60 half_sf half_q vdd vdd pmos_lvt l=20n nfin=1
Nn61 half_qb ckl_b half_sf vss nmos_lvt l=20n nfin=1
Np62 half_qb ck half_sf vdd pmos_lvt l=20n nfin=1

* divide by four, toggles where ck2 rises
* The XOR is an AOI22 on both flop phases.
Nn63 quarter_x quarter_q quarter_xn0 vss nmos_lvt l=20n nfin=1
Nn64 quarter_xn0 half_q vss vss nmos_lvt l=20n nfin=1
Nn65 quarter_x quarter_qb quarter_xn1 vss nmos_lvt l=20n nfin=1
Nn66 quarter_xn1 half_qb vss vss nmos_lvt l=20n nfin=1
Np67 quarter_x quarter_q quarter_xp vdd pmos_lvt l=20n nfin=2
Np68 quarter_x half_q quarter_xp vdd pmos_lvt l=20n nfin=2
Np69 quarter_xp quarter_qb vdd vdd pmos_lvt l=20n nfin=2
Np70 quarter_xp half_qb vdd vdd pmos_lvt l=20n nfin=2
Np71 quarter_d quarter_x quarter_d_s0 vdd pmos_lvt l=20n nfin=2
Np72 quarter_d_s0 run_b vdd vdd pmos_lvt l=20n nfin=2
Nn73 quarter_d quarter_x vss vss nmos_lvt l=20n nfin=1
Nn74 quarter_d run_b vss vss nmos_lvt l=20n nfin=1
Nn75 quarter_m ckl_b quarter_d vss nmos_lvt l=20n nfin=1
Np76 quarter_m ck quarter_d vdd pmos_lvt l=20n nfin=1
Nn77 quarter_mb quarter_m vss vss nmos_lvt l=20n nfin=3
Np78 quarter_mb quarter_m vdd vdd pmos_lvt l=20n nfin=3
Nn79 quarter_mf quarter_mb vss vss nmos_lvt l=20n nfin=1
Np80 quarter_mf quarter_mb vdd vdd pmos_lvt l=20n nfin=1
Nn81 quarter_m ck quarter_mf vss nmos_lvt l=20n nfin=1
Np82 quarter_m ckl_b quarter_mf vdd pmos_lvt l=20n nfin=1
Nn83 quarter_qb ck quarter_mb vss nmos_lvt l=20n nfin=2
Np84 quarter_qb ckl_b quarter_mb vdd pmos_lvt l=20n nfin=2
Nn85 quarter_q quarter_qb vss vss nmos_lvt l=20n nfin=3
Np86 quarter_q quarter_qb vdd vdd pmos_lvt l=20n nfin=3
Nn87 quarter_sf quarter_q vss vss nmos_lvt l=20n nfin=1
Np88 quarter_sf quarter_q vdd vdd pmos_lvt l=20n nfin=1
Nn89 quarter_qb ckl_b quarter_sf vss nmos_lvt l=20n nfin=1
Np90 quarter_qb ck quarter_sf vdd pmos_lvt l=20n nfin=1

* output buffers
Nn91 ck2_pre half_q vss vss nmos_lvt l=20n nfin=6 $ 6 fins: a quarter of the output stage
Np92 ck2_pre half_q vdd vdd pmos_lvt l=20n nfin=6
Nn93 ck2 ck2_pre vss vss nmos_lvt l=20n nfin=24 $ 24 fins: about 60 fF of slices and route at ss
Np94 ck2 ck2_pre vdd vdd pmos_lvt l=20n nfin=24
Nn95 ck2b_pre half_qb vss vss nmos_lvt l=20n nfin=6
Np96 ck2b_pre half_qb vdd vdd pmos_lvt l=20n nfin=6
Nn97 ck2b ck2b_pre vss vss nmos_lvt l=20n nfin=24
Np98 ck2b ck2b_pre vdd vdd pmos_lvt l=20n nfin=24
Nn99 ck1_pre quarter_q vss vss nmos_lvt l=20n nfin=6
Np100 ck1_pre quarter_q vdd vdd pmos_lvt l=20n nfin=6
Nn101 ck1 ck1_pre vss vss nmos_lvt l=20n nfin=24
Np102 ck1 ck1_pre vdd vdd pmos_lvt l=20n nfin=24
Nn103 ck1b_pre quarter_qb vss vss nmos_lvt l=20n nfin=6
Np104 ck1b_pre quarter_qb vdd vdd pmos_lvt l=20n nfin=6
Nn105 ck1b ck1b_pre vss vss nmos_lvt l=20n nfin=24
Np106 ck1b ck1b_pre vdd vdd pmos_lvt l=20n nfin=24
* Weak cross-coupled pairs pull each true and complement output together, so
* the later slave node does not skew them.
Nn107 ck2b_pre ck2_pre vss vss nmos_lvt l=20n nfin=1 $ 1 fin: weak against the 6-fin stage
Np108 ck2b_pre ck2_pre vdd vdd pmos_lvt l=20n nfin=1
Nn109 ck2_pre ck2b_pre vss vss nmos_lvt l=20n nfin=1
Np110 ck2_pre ck2b_pre vdd vdd pmos_lvt l=20n nfin=1
Nn111 ck1b_pre ck1_pre vss vss nmos_lvt l=20n nfin=1
Np112 ck1b_pre ck1_pre vdd vdd pmos_lvt l=20n nfin=1
Nn113 ck1_pre ck1b_pre vss vss nmos_lvt l=20n nfin=1
Np114 ck1_pre ck1b_pre vdd vdd pmos_lvt l=20n nfin=1

* local net loads
Cckl_b ckl_b vss {0.15f*cscale*wscale}
Crst rst vss {0.15f*cscale*wscale}
Csync1_m sync1_m vss {0.15f*cscale*wscale}
Csync1_mb sync1_mb vss {0.15f*cscale*wscale}
Csync1_mf sync1_mf vss {0.15f*cscale*wscale}
Csync1_qb sync1_qb vss {0.15f*cscale*wscale}
Csync1_q sync1_q vss {0.15f*cscale*wscale}
Csync1_q_s0 sync1_q_s0 vss {0.15f*cscale*wscale}
Csync1_sf sync1_sf vss {0.15f*cscale*wscale}
Csync2_m sync2_m vss {0.15f*cscale*wscale}
Csync2_mb sync2_mb vss {0.15f*cscale*wscale}
Csync2_mf sync2_mf vss {0.15f*cscale*wscale}
Csync2_qb sync2_qb vss {0.15f*cscale*wscale}
Csync2_q sync2_q vss {0.15f*cscale*wscale}
Csync2_q_s0 sync2_q_s0 vss {0.15f*cscale*wscale}
Csync2_sf sync2_sf vss {0.15f*cscale*wscale}
Crun_b run_b vss {0.15f*cscale*wscale}
Chalf_d half_d vss {0.15f*cscale*wscale}
Chalf_q half_q vss {0.15f*cscale*wscale}
Chalf_d_s0 half_d_s0 vss {0.15f*cscale*wscale}
Chalf_m half_m vss {0.15f*cscale*wscale}
Chalf_mb half_mb vss {0.15f*cscale*wscale}
Chalf_mf half_mf vss {0.15f*cscale*wscale}
Chalf_qb half_qb vss {0.15f*cscale*wscale}
Chalf_sf half_sf vss {0.15f*cscale*wscale}
Cquarter_x quarter_x vss {0.15f*cscale*wscale}
Cquarter_q quarter_q vss {0.15f*cscale*wscale}
Cquarter_xn0 quarter_xn0 vss {0.15f*cscale*wscale}
Cquarter_qb quarter_qb vss {0.15f*cscale*wscale}
Cquarter_xn1 quarter_xn1 vss {0.15f*cscale*wscale}
Cquarter_xp quarter_xp vss {0.15f*cscale*wscale}
Cquarter_d quarter_d vss {0.15f*cscale*wscale}
Cquarter_d_s0 quarter_d_s0 vss {0.15f*cscale*wscale}
Cquarter_m quarter_m vss {0.15f*cscale*wscale}
Cquarter_mb quarter_mb vss {0.15f*cscale*wscale}
Cquarter_mf quarter_mf vss {0.15f*cscale*wscale}
Cquarter_sf quarter_sf vss {0.15f*cscale*wscale}
Cck2_pre ck2_pre vss {0.15f*cscale*wscale}
Cck2b_pre ck2b_pre vss {0.15f*cscale*wscale}
Cck1_pre ck1_pre vss {0.15f*cscale*wscale}
Cck1b_pre ck1b_pre vss {0.15f*cscale*wscale}
.ends rx_div
