* tx clock buffers
.subckt tx_clocks i1_0 i1_180 i1_45 i1_225 i1_90 i1_270 i1_135 i1_315 i2_0 i2_180 i2_90 i2_270 i4_0 i4_180 i4_90 i4_270
+ c1_0 c1_180 c1_45 c1_225 c1_90 c1_270 c1_135 c1_315 c2_0 c2_180 c2_90 c2_270 c4_0 c4_180 c4_90 c4_270 vdd vss

* 1 GHz phases
Xbuf1_0 i1_0 c1_0 vdd vss tx_clkbuf
Xbuf1_180 i1_180 c1_180 vdd vss tx_clkbuf
Xbuf1_45 i1_45 c1_45 vdd vss tx_clkbuf
Xbuf1_225 i1_225 c1_225 vdd vss tx_clkbuf
Xbuf1_90 i1_90 c1_90 vdd vss tx_clkbuf
Xbuf1_270 i1_270 c1_270 vdd vss tx_clkbuf
Xbuf1_135 i1_135 c1_135 vdd vss tx_clkbuf
Xbuf1_315 i1_315 c1_315 vdd vss tx_clkbuf
Croute1_0 c1_0 vss {(8f+0.15f)*cscale*wscale}
Croute1_180 c1_180 vss {(8f+0.15f)*cscale*wscale}
Croute1_45 c1_45 vss {(8f+0.15f)*cscale*wscale}
Croute1_225 c1_225 vss {(8f+0.15f)*cscale*wscale}
Croute1_90 c1_90 vss {(8f+0.15f)*cscale*wscale}
Croute1_270 c1_270 vss {(8f+0.15f)*cscale*wscale}
Croute1_135 c1_135 vss {(8f+0.15f)*cscale*wscale}
Croute1_315 c1_315 vss {(8f+0.15f)*cscale*wscale}

* 2 GHz phases
Xbuf2_0 i2_0 c2_0 vdd vss tx_clkbuf
Xbuf2_180 i2_180 c2_180 vdd vss tx_clkbuf
Xbuf2_90 i2_90 c2_90 vdd vss tx_clkbuf
Xbuf2_270 i2_270 c2_270 vdd vss tx_clkbuf
Croute2_0 c2_0 vss {(6f+0.15f)*cscale*wscale}
Croute2_180 c2_180 vss {(6f+0.15f)*cscale*wscale}
Croute2_90 c2_90 vss {(6f+0.15f)*cscale*wscale}
Croute2_270 c2_270 vss {(6f+0.15f)*cscale*wscale}

* 4 GHz phases
Xbuf4_0 i4_0 c4_0 vdd vss tx_clkbuf
Xbuf4_180 i4_180 c4_180 vdd vss tx_clkbuf
Xbuf4_90 i4_90 c4_90 vdd vss tx_clkbuf
Xbuf4_270 i4_270 c4_270 vdd vss tx_clkbuf
Croute4_0 c4_0 vss {(4f+0.15f)*cscale*wscale}
Croute4_180 c4_180 vss {(4f+0.15f)*cscale*wscale}
Croute4_90 c4_90 vss {(4f+0.15f)*cscale*wscale}
Croute4_270 c4_270 vss {(4f+0.15f)*cscale*wscale}

.ends tx_clocks
