interposer channel, frequency domain

* victim between 50 ohm ports, aggressors terminated at both ends
Vs21 src1 0 dc 0 ac 2
Rsrc1 src1 vi1 50
Rload1 vo1 0 50
Ra1i1 a1i1 0 50
Ra1o1 a1o1 0 50
Ra2i1 a2i1 0 50
Ra2o1 a2o1 0 50
Xthru a1i1 vi1 a2i1 a1o1 vo1 a2o1 0 chan_interposer

* victim input impedance with the far end open
Iopen 0 vi2 dc 0 ac 1
Rbias2 vi2 0 1g
Ra1i2 a1i2 0 50
Ra1o2 a1o2 0 50
Ra2i2 a2i2 0 50
Ra2o2 a2o2 0 50
Xopen a1i2 vi2 a2i2 a1o2 vo2 a2o2 0 chan_interposer

* victim input impedance with the far end shorted
Ishort 0 vi3 dc 0 ac 1
Ra1i3 a1i3 0 50
Ra1o3 a1o3 0 50
Ra2i3 a2i3 0 50
Ra2o3 a2o3 0 50
Xshort a1i3 vi3 a2i3 a1o3 0 a2o3 0 chan_interposer

* aggressor 1 driven, near and far ends of the victim
Vagg src4 0 dc 0 ac 2
Rsrc4 src4 a1i4 50
Ra1o4 a1o4 0 50
Rvi4 vi4 0 50
Rvo4 vo4 0 50
Ra2i4 a2i4 0 50
Ra2o4 a2o4 0 50
Xxtalk a1i4 vi4 a2i4 a1o4 vo4 a2o4 0 chan_interposer

.control
set wr_singlescale
set wr_vecnames
* sweep in 25 MHz steps from DC, for the inverse FFT
ac lin 4001 0 100g
wrdata channel_ac.txt v(vo1) v(vi2) v(vi3) v(vi4) v(vo4)
echo "channel_ac done"
.endc
.end
