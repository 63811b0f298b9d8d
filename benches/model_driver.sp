* driver tables for the model
.include benches/tx_driver.inc

* supplies
Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}

* drive code 2 on every copy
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

* data: one rising edge at 200 ps and one falling edge at 1.2 ns, through an inverter pair
Vdata src 0 PULSE(0 {vdd} 175p 25p 25p 975p 4n)
Rdata src dsrc 100
Nbn1 dmid dsrc 0 0 nmos_lvt l=20n nfin=2
Nbp1 dmid dsrc vdd vdd pmos_lvt l=20n nfin=2
Nbn2 in dmid 0 0 nmos_lvt l=20n nfin=4 $ 4 fins: drives two driver copies as one drives one
Nbp2 in dmid vdd vdd pmos_lvt l=20n nfin=4
Cdsrc dsrc 0 {0.15f*cscale*wscale}
Cdmid dmid 0 {0.15f*cscale*wscale}
Cin in 0 {0.15f*cscale*wscale}

* V-t fixtures: 50 ohm to ground and 50 ohm to vddq
* The I-V runs open the fixtures and close the force switches, so that the same two
* copies give every table.
Xfix_g in en0 en1 en2 en3 en4 en5 pad_g vdd vddq 0 tx_driver
Rfix_g pad_g 0 50
Xfix_q in en0 en1 en2 en3 en4 en5 pad_q vdd vddq 0 tx_driver
Rfix_q pad_q vddq 50
Vforce force 0 dc 0 ac 1
Vm_g force sw_g 0
Rsw_g sw_g pad_g 1e12
Vm_q force sw_q 0
Rsw_q sw_q pad_q 1e12

.control
set wr_singlescale
set wr_vecnames = false
option numdgt = 7
set bad = 0

* supplies
op
let vqv = v(vddq)
let vdv = v(vdd)
set vq = "$&vqv"
set vd = "$&vdv"

* V-t tables on a 1 ps grid from 0 to 2.2 ns
tran 1p 2.2n 0 1p
let vh = $vd / 2
let tin_r = -1
let tin_f = -1
meas tran tin_r when v(in)=$&vh rise=1 > /dev/null
meas tran tin_f when v(in)=$&vh fall=1 > /dev/null
if tin_r lt 0 or tin_f lt 0
  echo "model_driver: the input edges were not found"
  set bad = 1
end
let tin_r_ps = 1e12 * tin_r
let tin_f_ps = 1e12 * tin_f
set tinr = "$&tin_r_ps"
set tinf = "$&tin_f_ps"
linearize v(in) v(pad_g) v(pad_q)
wrdata model_vt.txt v(in) v(pad_g) v(pad_q)

* I-V tables, data low then high, pads forced from -0.2 V to vddq + 0.2 V
alter rfix_g r = 1e12
alter rfix_q r = 1e12
alter rsw_g r = 1m
alter rsw_q r = 1e12
let vstart = -0.2
let vstop = $vq + 0.2
dc vforce $&vstart $&vstop 0.005 vdata 0 $vd $vd
let iout = -1 * i(vm_g)
wrdata model_iv.txt iout

* pad capacitance at vddq/2 with the pull-down on, from the reactive current at 1 GHz
alter vforce dc = $vq / 2
ac lin 1 1e9 1e9
let cval = -1
let cval = 1e15 * imag(i(vm_g)) / (2 * pi * 1e9)
set ccomp = "$&cval"
if cval le 0
  echo "model_driver: no pad capacitance"
  set bad = 1
end

if $bad gt 0
  quit 1
end
echo "ccomp_ff = $ccomp"
echo "tin_rise_ps = $tinr"
echo "tin_fall_ps = $tinf"
echo "model_driver_done = 1"
quit 0
.endc
.end
