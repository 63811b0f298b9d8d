* IBIS tables of the DQ driver at one drive code

* drive code, written by scripts/ibis_gen.py
.include ibis_drive.inc
.include benches/tx_driver.inc

* supplies
Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}
.csparam supply_d={vdd}
.csparam supply_q={vddq}

* segment enables: code c enables segments 0 to 2+c
Ven0 en0_src 0 {vdd}
Ven1 en1_src 0 {vdd}
Ven2 en2_src 0 {vdd}
Ven3 en3_src 0 {drive_code >= 1 ? vdd : 0}
Ven4 en4_src 0 {drive_code >= 2 ? vdd : 0}
Ven5 en5_src 0 {drive_code >= 3 ? vdd : 0}
Ren0 en0_src en0 1k
Ren1 en1_src en1 1k
Ren2 en2_src en2 1k
Ren3 en3_src en3 1k
Ren4 en4_src en4 1k
Ren5 en5_src en5 1k
Cen0 en0 0 {0.15f*cscale*wscale}
Cen1 en1 0 {0.15f*cscale*wscale}
Cen2 en2 0 {0.15f*cscale*wscale}
Cen3 en3 0 {0.15f*cscale*wscale}
Cen4 en4 0 {0.15f*cscale*wscale}
Cen5 en5 0 {0.15f*cscale*wscale}

* data: one rising edge at 50 ps and one falling edge at 345 ps, through an inverter pair
Vdata src 0 PULSE(0 {vdd} 25p 25p 25p 270p 4n)
Rdata src dsrc 100
Nbn1 dmid dsrc 0 0 nmos_lvt l=20n nfin=2
Nbp1 dmid dsrc vdd vdd pmos_lvt l=20n nfin=2
Nbn2 in dmid 0 0 nmos_lvt l=20n nfin=4 $ 4 fins: drives two driver copies as one drives one
Nbp2 in dmid vdd vdd pmos_lvt l=20n nfin=4
Cdsrc dsrc 0 {0.15f*cscale*wscale}
Cdmid dmid 0 {0.15f*cscale*wscale}
Cin in 0 {0.15f*cscale*wscale}

* V-t fixtures at the pads: 50 ohm to ground and 50 ohm to vddq
* The I-V runs open the fixtures and close the force switches, so that the same two
* copies give every table. The second pad is forced to vddq less the sweep voltage, so that
* its tables come out referred to vddq. Each sweep of a driving table forces one pad alone,
* because with both pads forced the tables moved by up to 12 uA at the ends of the sweep.
Xfix_g in en0 en1 en2 en3 en4 en5 pad_g vdd vddq 0 tx_driver
Xpad_g pad_g 0 pad_esd
Rfix_g pad_g 0 50
Xfix_q in en0 en1 en2 en3 en4 en5 pad_q vdd vddq 0 tx_driver
Xpad_q pad_q 0 pad_esd
Rfix_q pad_q vddq 50
Vforce force 0 dc 0 ac 1
Eforce_q force_q 0 vddq force 1
Vm_g force sw_g 0
Rsw_g sw_g pad_g 1e12
Vm_q force_q sw_q 0
Rsw_q sw_q pad_q 1e12

.control
set wr_singlescale
set wr_vecnames = false
option numdgt = 7
set bad = 0

* supplies
set vq = "$&supply_q"
set vd = "$&supply_d"

* V-t tables on a 1 ps grid
tran 1p 0.62n 0 1p
let vh = $vd / 2
let tin_r = -1
let tin_f = -1
meas tran tin_r when v(in)=$&vh rise=1 > /dev/null
meas tran tin_f when v(in)=$&vh fall=1 > /dev/null
if tin_r lt 0 or tin_f lt 0
  echo "ibis_driver: the input edges were not found"
  set bad = 1
end
let tin_r_ps = 1e12 * tin_r
let tin_f_ps = 1e12 * tin_f
set tinr = "$&tin_r_ps"
set tinf = "$&tin_f_ps"
linearize v(in) v(pad_g) v(pad_q)
wrdata ibis_vt.txt v(in) v(pad_g) v(pad_q)

* I-V from -0.75 V to 1.5 V in 25 mV steps, pull-down on the first copy
alter rfix_g r = 1e12
alter rfix_q r = 1e12
alter rsw_g r = 1m
dc vforce -0.75 1.5 0.025 vdata 0 0 1
let iout = -1 * i(vm_g)
wrdata ibis_pulldown.txt iout

* pad capacitance at vddq/2 with the pull-down on, from the reactive current at 1 GHz
alter vforce dc = $vq / 2
ac lin 1 1e9 1e9
let cval = -1
let cval = 1e15 * imag(i(vm_g)) / (2 * pi * 1e9)
set ccomp = "$&cval"
if cval le 0
  echo "ibis_driver: no pad capacitance"
  set bad = 1
end

* pull-up on the second copy
alter rsw_g r = 1e12
alter rsw_q r = 1m
dc vforce -0.75 1.5 0.025 vdata $vd $vd 1
let iout = -1 * i(vm_q)
wrdata ibis_pullup.txt iout

* clamp currents with every segment off, both pads forced
alter ven0 dc = 0
alter ven1 dc = 0
alter ven2 dc = 0
alter ven3 dc = 0
alter ven4 dc = 0
alter ven5 dc = 0
alter rsw_g r = 1m
dc vforce -0.75 1.5 0.025
let ioff_g = -1 * i(vm_g)
let ioff_q = -1 * i(vm_q)
wrdata ibis_off.txt ioff_g ioff_q

if $bad gt 0
  quit 1
end
echo "ccomp_ff = $ccomp"
echo "tin_rise_ps = $tinr"
echo "tin_fall_ps = $tinf"
echo "ibis_driver_done = 1"
quit 0
.endc
.end
