* strobe delay line
.subckt rx_dlyline in code6 code5 code4 code3 code2 code1 code0 out outb vdd vss

* input buffer
* The input stays at 1 fin and tapers up to the taps by about three a stage, so the
* strobe receiver sees the same load as its dummy on clkb.
Nn1 inb in vss vss nmos_lvt l=20n nfin=1 $ same input load as the dummy on clkb
Np2 inb in vdd vdd pmos_lvt l=20n nfin=1
Nn3 taper1 inb vss vss nmos_lvt l=20n nfin=3
Np4 taper1 inb vdd vdd pmos_lvt l=20n nfin=3
Nn5 taper2 taper1 vss vss nmos_lvt l=20n nfin=8
Np6 taper2 taper1 vdd vdd pmos_lvt l=20n nfin=8
Nn7 tap0 taper2 vss vss nmos_lvt l=20n nfin=24 $ matches the chain inverters
Np8 tap0 taper2 vdd vdd pmos_lvt l=20n nfin=24

* coarse taps
X0 tap0 tap1 muxout hi0b lo0b vdd vss dly_tap
X1 tap1 tap2 muxout hi0b lo1b vdd vss dly_tap
X2 tap2 tap3 muxout hi0b lo3b vdd vss dly_tap
X3 tap3 tap4 muxout hi0b lo2b vdd vss dly_tap
X4 tap4 tap5 muxout hi1b lo2b vdd vss dly_tap
X5 tap5 tap6 muxout hi1b lo3b vdd vss dly_tap
X6 tap6 tap7 muxout hi1b lo1b vdd vss dly_tap
X7 tap7 tap8 muxout hi1b lo0b vdd vss dly_tap
X8 tap8 tap9 muxout hi3b lo0b vdd vss dly_tap
X9 tap9 tap10 muxout hi3b lo1b vdd vss dly_tap
X10 tap10 tap11 muxout hi3b lo3b vdd vss dly_tap
X11 tap11 tap12 muxout hi3b lo2b vdd vss dly_tap
X12 tap12 tap13 muxout hi2b lo2b vdd vss dly_tap
X13 tap13 tap14 muxout hi2b lo3b vdd vss dly_tap
X14 tap14 tap15 muxout hi2b lo1b vdd vss dly_tap
X15 tap15 tapend muxout hi2b lo0b vdd vss dly_tap

* chain end load
Nn9 vss tapend vss vss nmos_lvt l=20n nfin=2 $ only the last select latch reads tapend
Np10 vdd tapend vdd vdd pmos_lvt l=20n nfin=2

* code register
* The pins carry the Gray code of the delay index, so a one-index update moves
* exactly one pin, and all seven bits are taken on the rising edge of the selected
* tap. A bit that changes near the edge has most of the high phase to settle
* before any tap latch or fine release latch can act on it.
Xr6 code6 g6 g6b ck ckb vdd vss dly_flop
Xr5 code5 g5 g5b ck ckb vdd vss dly_flop
Xr4 code4 g4 g4b ck ckb vdd vss dly_flop
Xr3 code3 g3 g3b ck ckb vdd vss dly_flop
Xr2 code2 g2 g2b ck ckb vdd vss dly_flop
Xr1 code1 g1 g1b ck ckb vdd vss dly_flop
Xr0 code0 g0 g0b ck ckb vdd vss dly_flop

* predecode, one active-low line for each value of a Gray bit pair
Xh0 g6b g5b hi0b vdd vss dly_nand2
Xh1 g6b g5 hi1b vdd vss dly_nand2
Xh2 g6 g5b hi2b vdd vss dly_nand2
Xh3 g6 g5 hi3b vdd vss dly_nand2
Xl0 g4b g3b lo0b vdd vss dly_nand2
Xl1 g4b g3 lo1b vdd vss dly_nand2
Xl2 g4 g3b lo2b vdd vss dly_nand2
Xl3 g4 g3 lo3b vdd vss dly_nand2

* fine decode
* Each fine bit is the exclusive OR of its Gray bit, the Gray bits above it and
* the parity of the coarse field, in three levels.
Xp0 g6 g6b g5 g5b x65 x65b vdd vss dly_xor
Xp1 g4 g4b g3 g3b x43 x43b vdd vss dly_xor
Xp2 x65 x65b x43 x43b par parb vdd vss dly_xor
Xd0 g2 g2b g1 g1b x21 x21b vdd vss dly_xor
Xd1 x21 x21b g0 g0b x210 x210b vdd vss dly_xor
Xd2 g2 g2b par parb fine2_d fine2_db vdd vss dly_xor
Xd3 x21 x21b par parb fine1_d fine1_db vdd vss dly_xor
Xd4 x210 x210b par parb fine0_d fine0_db vdd vss dly_xor

* fine release
* The decoded bits pass latches that open while the selected tap is low, the
* phase in which the tap latches switch the coarse select, so the fine and the
* coarse parts of an update reach the same rising edge.
Xe2 fine2_db en2 en2b ck ckb vdd vss dly_release
Xe1 fine1_db en1 en1b ck ckb vdd vss dly_release
Xe0 fine0_db en0 en0b ck ckb vdd vss dly_release

* register clock
* The clock is the selected tap itself, seen at the mux through one 2-fin gate, so
* the mux carries little load. Three stages then drive the seventeen register and
* release latches, and ck is high while the selected tap is low. The registered
* bits move after the next tap has risen too (13 to 40 ps after the selected one),
* so no tap latch that could act is open (g3 moved 82 ps after the mux rise at ss
* with doubled wire loads). The tap latches then switch in the following low
* phase, while the old and the new tap are both low. A line that comes after the
* taps have fallen only delays the switch within that phase.
Nn11 cki muxout vss vss nmos_lvt l=20n nfin=2 $ 2 fins: small beside the 32-fin fine stage on the mux
Np12 cki muxout vdd vdd pmos_lvt l=20n nfin=2
Nn13 ckm cki vss vss nmos_lvt l=20n nfin=5 $ taper by about three
Np14 ckm cki vdd vdd pmos_lvt l=20n nfin=5
Nn15 ck ckm vss vss nmos_lvt l=20n nfin=14 $ 14 fins: 40 latch gates and the ckb stage
Np16 ck ckm vdd vdd pmos_lvt l=20n nfin=14
Nn17 ckb ck vss vss nmos_lvt l=20n nfin=12 $ 12 fins: 40 latch gates
Np18 ckb ck vdd vdd pmos_lvt l=20n nfin=12

* fine stage
* The fine loads sit on two nodes in series, so each node settles within a half
* strobe period at ss with doubled wire loads. On one node the full-scale load
* left it short of the rail, and the steps of one edge shrank while the coarse
* step grew to 7 ps. Each code bit with two or more units has half of them on
* each node, and every output edge passes one node rising and the other falling,
* so the two edges see the same steps. The units switch in the low phase of the
* selected tap, while fine1 is high and fine2 low.
Nn19 fine1 muxout vss vss nmos_lvt l=20n nfin=32 $ 32 fins: eight times the 1-fin line's stage, as are the units
Np20 fine1 muxout vdd vdd pmos_lvt l=20n nfin=32
Nn21 fine2 fine1 vss vss nmos_lvt l=20n nfin=24 $ 24 fins: sets the unit step on fine2 to that on fine1
Np22 fine2 fine1 vdd vdd pmos_lvt l=20n nfin=32 $ 32 fins: matches the rising step to the falling one
* A unit that is off holds its load at the level its node has in that low phase
* (fine1 high, fine2 low), so it connects without sharing charge.
Xf0 fine1 en0 en0b vdd vdd vss dly_fine
Xf1 fine1 en1 en1b vdd vdd vss dly_fine
Xf2 fine2 en1 en1b vss vdd vss dly_fine
Xf3 fine1 en2 en2b vdd vdd vss dly_fine
Xf4 fine1 en2 en2b vdd vdd vss dly_fine
Xf5 fine2 en2 en2b vss vdd vss dly_fine
Xf6 fine2 en2 en2b vss vdd vss dly_fine
* eighth unit, held off so both nodes see four pass gates on every code
Xf7 fine2 vss vdd vss vdd vss dly_fine

* phase split
* fine2 is inverted, so the inverter path gives the true output.
Nn25 splitb vdd fine2 vss nmos_lvt l=20n nfin=4 $ pass gate matches one inverter delay
Np26 splitb vss fine2 vdd pmos_lvt l=20n nfin=4
Nn27 outb splitb vss vss nmos_lvt l=20n nfin=16 $ 16 fins: the output edge adds no mismatch of its own
Np28 outb splitb vdd vdd pmos_lvt l=20n nfin=16
Nn29 split fine2 vss vss nmos_lvt l=20n nfin=4
Np30 split fine2 vdd vdd pmos_lvt l=20n nfin=4
Nn31 out split vss vss nmos_lvt l=20n nfin=16
Np32 out split vdd vdd pmos_lvt l=20n nfin=16

* local net loads
* tap0 takes its 0.15 fF from the Ctap of X0, as every other tap does. A second
* one here made the first coarse step 1.8 ps longer than the rest with doubled wire loads.
Cinb inb vss {0.15f*cscale*wscale}
Ctaper1 taper1 vss {0.15f*cscale*wscale}
Ctaper2 taper2 vss {0.15f*cscale*wscale}
Ctapend tapend vss {0.15f*cscale*wscale}
Cmuxout muxout vss {1.5f*cscale*wscale} $ route across the sixteen pass gates
Cfine1 fine1 vss {0.15f*cscale*wscale}
Cfine2 fine2 vss {0.15f*cscale*wscale}
Csplit split vss {0.15f*cscale*wscale}
Csplitb splitb vss {0.15f*cscale*wscale}
Ccki cki vss {0.15f*cscale*wscale}
Cckm ckm vss {0.15f*cscale*wscale}
Cck ck vss {1.0f*cscale*wscale} $ route to seventeen latches
Cckb ckb vss {1.0f*cscale*wscale}
Cg6 g6 vss {0.15f*cscale*wscale}
Cg6b g6b vss {0.15f*cscale*wscale}
Cg5 g5 vss {0.15f*cscale*wscale}
Cg5b g5b vss {0.15f*cscale*wscale}
Cg4 g4 vss {0.15f*cscale*wscale}
Cg4b g4b vss {0.15f*cscale*wscale}
Cg3 g3 vss {0.15f*cscale*wscale}
Cg3b g3b vss {0.15f*cscale*wscale}
Chi0b hi0b vss {0.15f*cscale*wscale}
Chi1b hi1b vss {0.15f*cscale*wscale}
Chi2b hi2b vss {0.15f*cscale*wscale}
Chi3b hi3b vss {0.15f*cscale*wscale}
Clo0b lo0b vss {0.15f*cscale*wscale}
Clo1b lo1b vss {0.15f*cscale*wscale}
Clo2b lo2b vss {0.15f*cscale*wscale}
Clo3b lo3b vss {0.15f*cscale*wscale}
Cg2 g2 vss {0.15f*cscale*wscale}
Cg2b g2b vss {0.15f*cscale*wscale}
Cg1 g1 vss {0.15f*cscale*wscale}
Cg1b g1b vss {0.15f*cscale*wscale}
Cg0 g0 vss {0.15f*cscale*wscale}
Cg0b g0b vss {0.15f*cscale*wscale}
Cx65 x65 vss {0.15f*cscale*wscale}
Cx65b x65b vss {0.15f*cscale*wscale}
Cx43 x43 vss {0.15f*cscale*wscale}
Cx43b x43b vss {0.15f*cscale*wscale}
Cpar par vss {0.15f*cscale*wscale}
Cparb parb vss {0.15f*cscale*wscale}
Cx21 x21 vss {0.15f*cscale*wscale}
Cx21b x21b vss {0.15f*cscale*wscale}
Cx210 x210 vss {0.15f*cscale*wscale}
Cx210b x210b vss {0.15f*cscale*wscale}
Cfine2_d fine2_d vss {0.15f*cscale*wscale}
Cfine2_db fine2_db vss {0.15f*cscale*wscale}
Cfine1_d fine1_d vss {0.15f*cscale*wscale}
Cfine1_db fine1_db vss {0.15f*cscale*wscale}
Cfine0_d fine0_d vss {0.15f*cscale*wscale}
Cfine0_db fine0_db vss {0.15f*cscale*wscale}
Cen2 en2 vss {0.5f*cscale*wscale} $ route to four units
Cen2b en2b vss {0.5f*cscale*wscale}
Cen1 en1 vss {0.3f*cscale*wscale} $ route to two units
Cen1b en1b vss {0.3f*cscale*wscale}
Cen0 en0 vss {0.15f*cscale*wscale}
Cen0b en0b vss {0.15f*cscale*wscale}
.ends rx_dlyline

* coarse tap
* The select latch drops the tap only while it is low, and takes it only while
* it and the next tap are low, so the tap and whichever neighbour was selected
* are both low at the switch. The latch runs on the taps themselves, so it
* settles to the predecode even when no tap drives the mux, as at power-up.
* One pass gate a tap onto the shared node gives every tap the same path.
.subckt dly_tap tap next muxout hib lob vdd vss
* Each tap inverter and the pass gate are 24 fins, so that the threshold spread of
* one fin (25 mV over the root of the fins) leaves the coarse-boundary step a
* sigma near 0.5 ps at ss.
Nn1 mid tap vss vss nmos_lvt l=20n nfin=24
Np2 mid tap vdd vdd pmos_lvt l=20n nfin=24
Nn3 next mid vss vss nmos_lvt l=20n nfin=24
Np4 next mid vdd vdd pmos_lvt l=20n nfin=24

* node loads
* NMOS gates on both nodes bring the tap to about eight fine steps at ss and ff,
* and keep its rising and falling delays within 0.4 ps of each other. An NMOS on
* one node and a PMOS on the other split the edges by 1.6 to 2 ps.
Nn5 vss tap vss vss nmos_lvt l=20n nfin=134
Nn6 vss mid vss vss nmos_lvt l=20n nfin=192

* select latch
Np7 set_a tap vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: the take has half a period less a tap
Np8 set_b next set_a vdd pmos_lvt l=20n nfin=1
Np9 set_c hib set_b vdd pmos_lvt l=20n nfin=1
Np10 sel lob set_c vdd pmos_lvt l=20n nfin=1
Nn11 sel hib drop vss nmos_lvt l=20n nfin=2 $ 2 fins: drops the old tap early in its low phase
Nn12 sel lob drop vss nmos_lvt l=20n nfin=2
Nn13 drop mid vss vss nmos_lvt l=20n nfin=3 $ 3 fins: part of the inner node load
Np14 keep_p selb vdd vdd pmos_lvt l=20n nfin=1 $ keeper, on while the tap is high
Np15 sel mid keep_p vdd pmos_lvt l=20n nfin=1
Nn16 sel tap keep_n vss nmos_lvt l=20n nfin=1
Nn17 keep_n selb vss vss nmos_lvt l=20n nfin=1
Nn18 selb sel vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives the first enable buffer
Np19 selb sel vdd vdd pmos_lvt l=20n nfin=2

* enable buffers
Nn20 en selb vss vss nmos_lvt l=20n nfin=6 $ 6 fins: a 24-fin pass gate and the next buffer
Np21 en selb vdd vdd pmos_lvt l=20n nfin=6
Nn22 enb en vss vss nmos_lvt l=20n nfin=6
Np23 enb en vdd vdd pmos_lvt l=20n nfin=6

* pass gate
Nn24 muxout en tap vss nmos_lvt l=20n nfin=24
Np25 muxout enb tap vdd pmos_lvt l=20n nfin=24

Ctap tap vss {0.15f*cscale*wscale}
Cmid mid vss {0.15f*cscale*wscale}
Cset_a set_a vss {0.15f*cscale*wscale}
Cset_b set_b vss {0.15f*cscale*wscale}
Cset_c set_c vss {0.15f*cscale*wscale}
Cdrop drop vss {0.15f*cscale*wscale}
Ckeep_p keep_p vss {0.15f*cscale*wscale}
Ckeep_n keep_n vss {0.15f*cscale*wscale}
Csel sel vss {0.15f*cscale*wscale}
Cselb selb vss {0.15f*cscale*wscale}
Cen en vss {0.15f*cscale*wscale}
Cenb enb vss {0.15f*cscale*wscale}
.ends dly_tap

* Gray bit flop, taking d on the rising edge of ckb
.subckt dly_flop d q qb ck ckb vdd vss
Xmaster d master_s master_qb ck ckb vdd vss dly_latch
Xslave master_qb qb q ckb ck vdd vss dly_latch
Cmaster_s master_s vss {0.15f*cscale*wscale}
Cmaster_qb master_qb vss {0.15f*cscale*wscale}
.ends dly_flop

* latch, open while ck is high, with its storage node brought out
.subckt dly_latch d s qb ck ckb vdd vss
Nn1 s ck d vss nmos_lvt l=20n nfin=1 $ 1 fin throughout: off the strobe path
Np2 s ckb d vdd pmos_lvt l=20n nfin=1
Nn3 qb s vss vss nmos_lvt l=20n nfin=1
Np4 qb s vdd vdd pmos_lvt l=20n nfin=1
Np5 keep_p qb vdd vdd pmos_lvt l=20n nfin=1
Np6 s ck keep_p vdd pmos_lvt l=20n nfin=1
Nn7 s ckb keep_n vss nmos_lvt l=20n nfin=1
Nn8 keep_n qb vss vss nmos_lvt l=20n nfin=1
Ckeep_p keep_p vss {0.15f*cscale*wscale}
Ckeep_n keep_n vss {0.15f*cscale*wscale}
.ends dly_latch

* predecode gate
.subckt dly_nand2 a b y vdd vss
Np1 y a vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin throughout: four tap latches, off the strobe path
Np2 y b vdd vdd pmos_lvt l=20n nfin=1
Nn3 y a y_s vss nmos_lvt l=20n nfin=1
Nn4 y_s b vss vss nmos_lvt l=20n nfin=1
Cy_s y_s vss {0.15f*cscale*wscale}
.ends dly_nand2

* dual-rail exclusive OR
* Two transmission-gate multiplexers on the true and complement inputs, each
* restored by an inverter, give y = a xor b and its complement.
.subckt dly_xor a ab b bb y yb vdd vss
Nn1 mx b a vss nmos_lvt l=20n nfin=2 $ 2 fins: the decode must end early in the low phase at ss
Np2 mx bb a vdd pmos_lvt l=20n nfin=2
Nn3 mx bb ab vss nmos_lvt l=20n nfin=2
Np4 mx b ab vdd pmos_lvt l=20n nfin=2
Nn5 my b ab vss nmos_lvt l=20n nfin=2
Np6 my bb ab vdd pmos_lvt l=20n nfin=2
Nn7 my bb a vss nmos_lvt l=20n nfin=2
Np8 my b a vdd pmos_lvt l=20n nfin=2
Nn9 y mx vss vss nmos_lvt l=20n nfin=4 $ 4 fins: up to three gates of the next level
Np10 y mx vdd vdd pmos_lvt l=20n nfin=4
Nn11 yb my vss vss nmos_lvt l=20n nfin=4
Np12 yb my vdd vdd pmos_lvt l=20n nfin=4
Cmx mx vss {0.15f*cscale*wscale}
Cmy my vss {0.15f*cscale*wscale}
.ends dly_xor

* fine release latch, with the drivers of its units
* d is the complement of the fine bit, open while ck is high.
.subckt dly_release d en enb ck ckb vdd vss
Nn1 s ck d vss nmos_lvt l=20n nfin=2 $ 2 fins: the release sets the update's deadline at ss
Np2 s ckb d vdd pmos_lvt l=20n nfin=2
Nn3 bit s vss vss nmos_lvt l=20n nfin=4 $ 4 fins: tapers to the unit drivers
Np4 bit s vdd vdd pmos_lvt l=20n nfin=4
Np5 keep_p bit vdd vdd pmos_lvt l=20n nfin=1 $ keeper, on while the latch is shut
Np6 s ck keep_p vdd pmos_lvt l=20n nfin=1
Nn7 s ckb keep_n vss nmos_lvt l=20n nfin=1
Nn8 keep_n bit vss vss nmos_lvt l=20n nfin=1
Nn9 enb bit vss vss nmos_lvt l=20n nfin=12 $ 12 fins: up to four 10-fin unit gate pairs and the en stage
Np10 enb bit vdd vdd pmos_lvt l=20n nfin=12
Nn11 en enb vss vss nmos_lvt l=20n nfin=10 $ 10 fins: up to four 8-fin unit gates
Np12 en enb vdd vdd pmos_lvt l=20n nfin=10
Cs s vss {0.15f*cscale*wscale}
Cbit bit vss {0.15f*cscale*wscale}
Ckeep_p keep_p vss {0.15f*cscale*wscale}
Ckeep_n keep_n vss {0.15f*cscale*wscale}
.ends dly_release

* fine unit
* An NMOS and a PMOS gate load, as on the taps, behind a pass gate, so both
* edges see the same step and the step tracks the tap over corners.
.subckt dly_fine fine en enb hold vdd vss
Nn1 load en fine vss nmos_lvt l=20n nfin=8 $ 8 fins each side
Np2 load enb fine vdd pmos_lvt l=20n nfin=8
Nn3 load enb hold vss nmos_lvt l=20n nfin=2 $ holds an unused load at its node's level, so it never floats
Np6 load en hold vdd pmos_lvt l=20n nfin=2
Nn4 vss load vss vss nmos_lvt l=20n nfin=32 $ 32 fins: a unit step is an eighth of the wider taps
Np5 vdd load vdd vdd pmos_lvt l=20n nfin=32
Cload load vss {0.15f*cscale*wscale}
.ends dly_fine
