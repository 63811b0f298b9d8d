* tx serialiser
.subckt tx_serialiser d0 d1 d2 d3 d4 d5 d6 d7 c1_0 c1_180 c1_45 c1_225 c1_90 c1_270 c1_135 c1_315
+ c2_0 c2_180 c2_90 c2_270 c4_90 c4_270 y vdd vss

* retiming rank on the 1 GHz 180 edge
Xrank0 d0 c1_180 c1_0 r0 vdd vss tx_flop
Xrank1 d1 c1_180 c1_0 r1 vdd vss tx_flop
Xrank2 d2 c1_180 c1_0 r2 vdd vss tx_flop
Xrank3 d3 c1_180 c1_0 r3 vdd vss tx_flop
Xrank4 d4 c1_180 c1_0 r4 vdd vss tx_flop
Xrank5 d5 c1_180 c1_0 r5 vdd vss tx_flop
Xrank6 d6 c1_180 c1_0 r6 vdd vss tx_flop
Xrank7 d7 c1_180 c1_0 r7 vdd vss tx_flop

* phase flops, one per 45 degree phase
* d0 leaves first, so it goes to 225 and d7 to 180 as a same-edge shift from the rank
Xphase225 r0 c1_225 c1_45 p225 vdd vss tx_flop
Xphase270 r1 c1_270 c1_90 p270 vdd vss tx_flop
Xphase315 r2 c1_315 c1_135 p315 vdd vss tx_flop
Xphase0 r3 c1_0 c1_180 p0 vdd vss tx_flop
Xphase45 r4 c1_45 c1_225 p45 vdd vss tx_flop
Xphase90 r5 c1_90 c1_270 p90 vdd vss tx_flop
Xphase135 r6 c1_135 c1_315 p135 vdd vss tx_flop
Xphase180 r7 c1_180 c1_0 p180 vdd vss tx_flop

* 1 GHz muxes
Xmux1_135 p45 p225 c1_135 c1_315 m135 vdd vss tx_mux2
Xmux1_45 p315 p135 c1_45 c1_225 m45 vdd vss tx_mux2
Xmux1_0 p270 p90 c1_0 c1_180 m0 vdd vss tx_mux2
Xmux1_90 p0 p180 c1_90 c1_270 m90 vdd vss tx_mux2

* 2 GHz muxes
Xmux2_0 m135 m45 c2_0 c2_180 h0 vdd vss tx_mux2
Xmux2_90 m0 m90 c2_90 c2_270 h90 vdd vss tx_mux2

* 4 GHz mux
Xmux4 h0 h90 c4_90 c4_270 y vdd vss tx_mux2

* local nets
Cr0 r0 vss {0.15f*cscale*wscale}
Cr1 r1 vss {0.15f*cscale*wscale}
Cr2 r2 vss {0.15f*cscale*wscale}
Cr3 r3 vss {0.15f*cscale*wscale}
Cr4 r4 vss {0.15f*cscale*wscale}
Cr5 r5 vss {0.15f*cscale*wscale}
Cr6 r6 vss {0.15f*cscale*wscale}
Cr7 r7 vss {0.15f*cscale*wscale}
Cp0 p0 vss {0.15f*cscale*wscale}
Cp45 p45 vss {0.15f*cscale*wscale}
Cp90 p90 vss {0.15f*cscale*wscale}
Cp135 p135 vss {0.15f*cscale*wscale}
Cp180 p180 vss {0.15f*cscale*wscale}
Cp225 p225 vss {0.15f*cscale*wscale}
Cp270 p270 vss {0.15f*cscale*wscale}
Cp315 p315 vss {0.15f*cscale*wscale}
Cm0 m0 vss {0.15f*cscale*wscale}
Cm45 m45 vss {0.15f*cscale*wscale}
Cm90 m90 vss {0.15f*cscale*wscale}
Cm135 m135 vss {0.15f*cscale*wscale}
Ch0 h0 vss {0.15f*cscale*wscale}
Ch90 h90 vss {0.15f*cscale*wscale}
.ends tx_serialiser
