interposer channel, time domain

* one-UI pulse into the victim between 50 ohm ports
Vpulse src1 0 pulse(0 1 100p 30p 30p 95p 100n)
Rsrc1 src1 vi1 50
Rload1 vo1 0 50
Ra1i1 a1i1 0 50
Ra1o1 a1o1 0 50
Ra2i1 a2i1 0 50
Ra2o1 a2o1 0 50
Xthru a1i1 vi1 a2i1 a1o1 vo1 a2o1 0 chan_interposer

* 0.7 V edge on aggressor 1 through 40 ohm, everything else in 50 ohm
Vstep src2 0 pulse(0 0.7 100p 30p 30p 10n 100n)
Rsrc2 src2 a1i2 40
Ra1o2 a1o2 0 50
Rvi2 vi2 0 50
Rvo2 vo2 0 50
Ra2i2 a2i2 0 50
Ra2o2 a2o2 0 50
Xxtalk a1i2 vi2 a2i2 a1o2 vo2 a2o2 0 chan_interposer

.control
set wr_singlescale
set wr_vecnames
tran 0.25p 3n 0 0.25p
wrdata channel_pulse.txt v(vo1) v(vi2) v(vo2)
echo "channel_pulse done"
.endc
.end
