rx_strobe

* supplies, ramped from zero
* The self-biased receiver has no reliable operating point at ff, so the run
* starts from zero as the dly bench does.
Vdd vdd 0 pwl(0 0 100p {vdd})
Vsupply supply_ref 0 {vdd}

* strobe pair at three common modes, 300 mV per leg, 4 GHz, 30 ps edges through 50 ohm
.param swing=0.3
.subckt strobe_leg dqs_t dqs_c vss cm=0.35
Vt src_t vss pulse({cm-swing/2} {cm+swing/2} 300p 30p 30p 95p 250p)
Vc src_c vss pulse({cm+swing/2} {cm-swing/2} 300p 30p 30p 95p 250p)
Rt src_t dqs_t 50
Rc src_c dqs_c 50
Xpadt dqs_t vss pad_esd
Xpadc dqs_c vss pad_esd
Cpadt dqs_t vss {5.15f*cscale*wscale}
Cpadc dqs_c vss {5.15f*cscale*wscale}
.ends strobe_leg

* receiver loaded by the delay line input on clk and its dummy on clkb
.subckt strobe_rx dqs_t dqs_c clk clkb vdd vss
Xrx dqs_t dqs_c clk clkb vdd vss rx_strobe
Cclk clk vss {0.15f*cscale*wscale}
Cclkb clkb vss {0.15f*cscale*wscale}
Nnin inb clk vss vss nmos_lvt l=20n nfin=1
Npin inb clk vdd vdd pmos_lvt l=20n nfin=1
Nntap tap0 inb vss vss nmos_lvt l=20n nfin=1
Nptap tap0 inb vdd vdd pmos_lvt l=20n nfin=1
Cinb inb vss {0.15f*cscale*wscale}
Nndum dum clkb vss vss nmos_lvt l=20n nfin=1
Npdum dum clkb vdd vdd pmos_lvt l=20n nfin=1
Nndum2 dum2 dum vss vss nmos_lvt l=20n nfin=1
Npdum2 dum2 dum vdd vdd pmos_lvt l=20n nfin=1
Cdum dum vss {0.15f*cscale*wscale}
.ends strobe_rx

* pairs and receivers at 0.2, 0.35 and 0.5 V
Xleg_lo t_lo c_lo 0 strobe_leg cm=0.2
Xleg_mid t_mid c_mid 0 strobe_leg cm=0.35
Xleg_hi t_hi c_hi 0 strobe_leg cm=0.5
Xrx_lo t_lo c_lo clk_lo clkb_lo vdd 0 strobe_rx
Xrx_mid t_mid c_mid clk_mid clkb_mid vdd 0 strobe_rx
Xrx_hi t_hi c_hi clk_hi clkb_hi vdd 0 strobe_rx

.options maxstep=2p klu
.tran 1p 2600p uic

.control
set noaskquit
run
meas tran vsup find v(supply_ref) at=10p
let vh = vsup/2
let duty_worst = 0
let dmin = 1e9
let dmax = -1e9
let bad = 0

* duty and delay on cycles 6 and 7 at each common mode
foreach name lo mid hi
  let tin_r = -1
  let tin_f = -1
  let tout_r = -1
  let tout_f = -1
  let toutb_f = -1
  let toutb_r = -1
  let vin = v(t_$name) - v(c_$name)
  meas tran tin_r when vin=0 rise=1 td=1750p
  meas tran tin_f when vin=0 fall=1 td=1750p
  meas tran tout_r when v(clk_$name)=$&vh rise=1 td=$&tin_r
  meas tran tout_f when v(clk_$name)=$&vh fall=1 td=$&tin_f
  meas tran toutb_f when v(clkb_$name)=$&vh fall=1 td=$&tin_r
  meas tran toutb_r when v(clkb_$name)=$&vh rise=1 td=$&tin_f
  if tin_r lt 0
    let bad = 1
  end
  if tin_f lt tin_r
    let bad = 1
  end
  if tout_r lt tin_r
    let bad = 1
  end
  if tout_f lt tin_f
    let bad = 1
  end
  if toutb_f lt tin_r
    let bad = 1
  end
  if toutb_r lt tin_f
    let bad = 1
  end
  let high_in = 1e12*(tin_f - tin_r)
  let duty = 1e12*(tout_f - tout_r) - high_in
  let dutyb = 1e12*(toutb_r - toutb_f) - high_in
  let delay = 1e12*(tout_r - tin_r + tout_f - tin_f)/2
  let delayb = 1e12*(toutb_f - tin_r + toutb_r - tin_f)/2
  echo "cm_$name: duty error $&duty ps, complement $&dutyb ps, delay $&delay ps, complement $&delayb ps"
  let duty_worst = max(duty_worst, max(abs(duty), abs(dutyb)))
  let dmin = min(dmin, min(delay, delayb))
  let dmax = max(dmax, max(delay, delayb))
end

if bad = 0
  let shift = dmax - dmin
  echo "duty_err_ps = $&duty_worst"
  echo "delay_shift_ps = $&shift"
else
  echo "rx_strobe: a measure failed, no figures"
end
.endc
.end
