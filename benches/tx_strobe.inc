* strobe transmitter
.subckt tx_strobe c4_90 c4_270 en0 en1 en2 en3 en4 en5 dqs_t dqs_c vdd vddq vss

* constant-input muxes on the final data phase
Xmux_t vdd vss c4_90 c4_270 sel_t vdd vss tx_mux2
Xmux_c vss vdd c4_90 c4_270 sel_c vdd vss tx_mux2
Csel_t sel_t vss {0.15f*cscale*wscale}
Csel_c sel_c vss {0.15f*cscale*wscale}

* matched drivers
Xdrv_t sel_t en0 en1 en2 en3 en4 en5 dqs_t vdd vddq vss tx_driver
Xdrv_c sel_c en0 en1 en2 en3 en4 en5 dqs_c vdd vddq vss tx_driver
.ends tx_strobe
