* pad and ESD load
.subckt pad_esd pad vss
Cesd pad vss {150f*cscale}
.ends pad_esd
