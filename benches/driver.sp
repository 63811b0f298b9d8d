* driver bench
.include benches/tx_driver.inc

* supplies
Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}
Vmeter vddq drvq 0

* data, 8 UI low and 8 UI high, through a clkbuf-like inverter pair
Vdata src 0 PULSE(0 {vdd} 1n 25p 25p 975p 2n)
Rdata src dsrc 100
Nbn1 dmid dsrc 0 0 nmos_lvt l=20n nfin=2
Nbp1 dmid dsrc vdd vdd pmos_lvt l=20n nfin=2
Nbn2 in dmid 0 0 nmos_lvt l=20n nfin=2
Nbp2 in dmid vdd vdd pmos_lvt l=20n nfin=2
Cdsrc dsrc 0 {0.15f*cscale*wscale}
Cdmid dmid 0 {0.15f*cscale*wscale}
Cin in 0 {0.15f*cscale*wscale}

* drive code 2
Ren0 vdd en0 1k
Ren1 vdd en1 1k
Ren2 vdd en2 1k
Ren3 vdd en3 1k
Ren4 vdd en4 1k
Ren5 en5 0 1k
Cen0 en0 0 {0.15f*cscale*wscale}
Cen1 en1 0 {0.15f*cscale*wscale}
Cen2 en2 0 {0.15f*cscale*wscale}
Cen3 en3 0 {0.15f*cscale*wscale}
Cen4 en4 0 {0.15f*cscale*wscale}
Cen5 en5 0 {0.15f*cscale*wscale}
Xdrv in en0 en1 en2 en3 en4 en5 pad vdd drvq 0 tx_driver

* pad, channel and far end
Xpad pad 0 pad_esd
Xchan a1i pad a2i a1o far a2o 0 chan_interposer
Ra1 a1i 0 40
Ra2 a2i 0 40
Xfar far 0 pad_esd
Xa1o a1o 0 pad_esd
Xa2o a2o 0 pad_esd

* impedance copy, pad held at vddq/2
* A second driver carries the DC impedance runs, because the source that holds
* its pad cannot be taken off the transient pad.
Vzdata zsrc 0 0
Rzdata zsrc zdsrc 100
Nzn1 zmid zdsrc 0 0 nmos_lvt l=20n nfin=2
Nzp1 zmid zdsrc vdd vdd pmos_lvt l=20n nfin=2
Nzn2 zin zmid 0 0 nmos_lvt l=20n nfin=2
Nzp2 zin zmid vdd vdd pmos_lvt l=20n nfin=2
Vzen3 zen3s 0 0
Vzen4 zen4s 0 0
Vzen5 zen5s 0 0
Rzen0 vdd zen0 1k
Rzen1 vdd zen1 1k
Rzen2 vdd zen2 1k
Rzen3 zen3s zen3 1k
Rzen4 zen4s zen4 1k
Rzen5 zen5s zen5 1k
Xzdrv zin zen0 zen1 zen2 zen3 zen4 zen5 zpad vdd vddq 0 tx_driver
Vforce zpad 0 {vddq/2}

.control
set wr_singlescale
set wr_vecnames = false
option numdgt = 7

* find the supplies
op
let vdval = v(vdd)
let vqval = v(vddq)
let vhval = v(zpad)
set vd = "$&vdval"
set vq = "$&vqval"
set vh = "$&vhval"
set bad = 0

* impedance per drive code, pad held at vddq/2
* data low holds the pad low, data high holds it high

* code 0
alter vzen3 dc = 0
alter vzen4 dc = 0
alter vzen5 dc = 0
alter vzdata dc = 0
op
let z = $vh / (-1 * i(vforce))
set zpd0 = "$&z"
alter vzdata dc = $vd
op
let z = ($vq - $vh) / i(vforce)
set zpu0 = "$&z"

* code 1
alter vzen3 dc = $vd
alter vzen4 dc = 0
alter vzen5 dc = 0
alter vzdata dc = 0
op
let z = $vh / (-1 * i(vforce))
set zpd1 = "$&z"
alter vzdata dc = $vd
op
let z = ($vq - $vh) / i(vforce)
set zpu1 = "$&z"

* code 2
alter vzen3 dc = $vd
alter vzen4 dc = $vd
alter vzen5 dc = 0
alter vzdata dc = 0
op
let z = $vh / (-1 * i(vforce))
set zpd2 = "$&z"
alter vzdata dc = $vd
op
let z = ($vq - $vh) / i(vforce)
set zpu2 = "$&z"

* code 3
alter vzen3 dc = $vd
alter vzen4 dc = $vd
alter vzen5 dc = $vd
alter vzdata dc = 0
op
let z = $vh / (-1 * i(vforce))
set zpd3 = "$&z"
alter vzdata dc = $vd
op
let z = ($vq - $vh) / i(vforce)
set zpu3 = "$&z"

* check the impedances
let zok = ($zpu0 gt 0) * ($zpu1 gt 0) * ($zpu2 gt 0) * ($zpu3 gt 0) * ($zpd0 gt 0) * ($zpd1 gt 0) * ($zpd2 gt 0) * ($zpd3 gt 0)
if zok lt 1
  set bad = 1
end
let z2 = ($zpu2 + $zpd2) / 2
set z2 = "$&z2"

* code 2 transient
tran 1p 4.4n 0 1p
let vthd = $vd / 2
let vthq = $vq / 2

* second rising and falling input edges
let tinr = -1
let tinf = -1
meas tran tinr when v(in)=$&vthd rise=2 > /dev/null
meas tran tinf when v(in)=$&vthd fall=2 > /dev/null
if tinr lt 0 or tinf lt 0
  set bad = 1
  let tinr = 3n
  let tinf = 4n
end

* pad delays, first crossing after the input edge
let tpr = -1
let tpf = -1
meas tran tpr when v(pad)=$&vthq rise=1 td=$&tinr > /dev/null
meas tran tpf when v(pad)=$&vthq fall=1 td=$&tinf > /dev/null

* dead times of segment 0
let tngoff = -1
let tpgon = -1
let tpgoff = -1
let tngon = -1
meas tran tngoff when v(xdrv.ng0)=$&vthd fall=1 td=$&tinr > /dev/null
meas tran tpgon when v(xdrv.pg0)=$&vthd fall=1 td=$&tinr > /dev/null
meas tran tpgoff when v(xdrv.pg0)=$&vthd rise=1 td=$&tinf > /dev/null
meas tran tngon when v(xdrv.ng0)=$&vthd rise=1 td=$&tinf > /dev/null
if tpr lt 0 or tpf lt 0 or tngoff lt 0 or tpgon lt 0 or tpgoff lt 0 or tngon lt 0
  set bad = 1
end
let rise = (tpr - tinr) * 1e12
let fall = (tpf - tinf) * 1e12
let skew = rise - fall
let deadpu = (tpgon - tngoff) * 1e12
let deadpd = (tngon - tpgoff) * 1e12
set rise = "$&rise"
set fall = "$&fall"
set skew = "$&skew"
set deadpu = "$&deadpu"
set deadpd = "$&deadpd"

* supply charge of the rising edge
let tw0 = tinr - 20p
let tw1 = tinr + 600p
let qr = -1e3
meas tran qr integ i(vmeter) from=$&tw0 to=$&tw1 > /dev/null
if qr = -1e3
  set bad = 1
end
let qpc = qr * 1e12
set qpc = "$&qpc"
set i0 = "$&tw0"

* write the rising-edge current on a 1 ps grid
* The lane shapes the other lines' VDDQ sources from this file, so its name,
* columns and window are fixed.
linearize i(vmeter)
let first = $i0 / 1p
let wtime = time[first, first + 620] - time[first]
let wcur = i(vmeter)[first, first + 620]
settype time wtime
setscale wcur wtime
wrdata driver_rise_current.txt wcur

if $bad gt 0
  echo "driver: a measurement failed"
  quit 1
end
echo "z_pu_code0_ohm = $zpu0"
echo "z_pd_code0_ohm = $zpd0"
echo "z_pu_code1_ohm = $zpu1"
echo "z_pd_code1_ohm = $zpd1"
echo "z_pu_code2_ohm = $zpu2"
echo "z_pd_code2_ohm = $zpd2"
echo "z_pu_code3_ohm = $zpu3"
echo "z_pd_code3_ohm = $zpd3"
echo "z_code2_ohm = $z2"
echo "rise_ps = $rise"
echo "fall_ps = $fall"
echo "skew_ps = $skew"
echo "dead_pu_ps = $deadpu"
echo "dead_pd_ps = $deadpd"
echo "rise_charge_pc = $qpc"
quit 0
.endc
.end
