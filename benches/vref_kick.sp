Kradex Vref kickback, 18 samplers on one ladder

* ladder code and its DC level
.param code=32
.param vref_dc={vddq*(0.2+0.6*code/64)}
.param b5={floor(code/32)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}

* one line: source impedance, pad, route, sampler pair with its next stages, decoupling unit
.subckt kick_line src vref clk clkb vdd vss
Rsrc src pad 50
Xpad pad vss pad_esd
Croute pad vss {(5f+0.15f)*cscale*wscale}
Xs0 pad vref clk s0 s0b vdd vss rx_sampler
Xs1 pad vref clkb s1 s1b vdd vss rx_sampler
Xa0 s0 clkb a0 vdd vss rx_flop
Xps s1 vss ps vdd vss rx_flop
Xdec vref vss rx_vref_dcap
Cs0 s0 vss {0.15f*cscale*wscale}
Cs0b s0b vss {0.15f*cscale*wscale}
Cs1 s1 vss {0.15f*cscale*wscale}
Cs1b s1b vss {0.15f*cscale*wscale}
Ca0 a0 vss {0.15f*cscale*wscale}
Cps ps vss {0.15f*cscale*wscale}
.ends kick_line

* supplies
Vdd vdd 0 {vdd}
Vq vddq 0 {vddq}

* code bits from the logic
Vc5 c5 0 {vdd*b5}
Vc4 c4 0 {vdd*b4}
Vc3 c3 0 {vdd*b3}
Vc2 c2 0 {vdd*b2}
Vc1 c1 0 {vdd*b1}
Vc0 c0 0 {vdd*b0}

* ladder and byte route
Xvref c5 c4 c3 c2 c1 c0 vref vddq 0 rx_vref
Cvref vref 0 {(30f+0.15f)*cscale*wscale}
.ic v(vref)={vref_dc}

* delayed strobe and complement, 4 GHz, through the strobe buffers
Vdo dosrc 0 pulse(0 {vdd} 240p 20p 20p 105p 250p)
Vdob dobsrc 0 pulse({vdd} 0 240p 20p 20p 105p 250p)
Rdo dosrc dout 100
Rdob dobsrc doutb 100
Cdout dout 0 {0.15f*cscale*wscale}
Cdoutb doutb 0 {0.15f*cscale*wscale}
Xbt dout clk vdd 0 rx_clkbuf
Xbc doutb clkb vdd 0 rx_clkbuf
* The byte divider's 1.3 fF on clk is left off.
Cclk clk 0 {(45f+0.15f)*cscale*wscale}
Cclkb clkb 0 {(45f+0.15f)*cscale*wscale}

* victim 20 mV above the DC level of vref
* The victim starts at a full 1, so that its evaluating sampler has a clear decision in
* the operating point, and steps down before the first decision edge.
Vvic vicsrc 0 pwl(0 {vddq} 150p {vddq} 180p {vref_dc+0.02})
Xvic vicsrc vref clk clkb vdd 0 kick_line

* other eight lines: ones, zeros, then 0011 at 8 Gb/s so that each sampler toggles
* Data change midway between decision edges: after edges 5, 11, 13 and 15. The lines
* start high for the same reason as the victim.
Vdat datsrc 0 pwl(0 {vddq} 955p {vddq} 985p 0 1705p 0 1735p {vddq}
+ 1955p {vddq} 1985p 0 2205p 0 2235p {vddq})
Xl1 datsrc vref clk clkb vdd 0 kick_line
Xl2 datsrc vref clk clkb vdd 0 kick_line
Xl3 datsrc vref clk clkb vdd 0 kick_line
Xl4 datsrc vref clk clkb vdd 0 kick_line
Xl5 datsrc vref clk clkb vdd 0 kick_line
Xl6 datsrc vref clk clkb vdd 0 kick_line
Xl7 datsrc vref clk clkb vdd 0 kick_line
Xl8 datsrc vref clk clkb vdd 0 kick_line

.control
save v(vref) v(clk) v(clkb) v(vdd) v(vddq)
set failed = 0
set err_all = 0
set spread_all = 0

foreach code 0 32 63
  alterparam code=$code
  reset
  tran 0.25p 2480p 0 2p
  let vh = v(vdd)[0]/2
  let vdc = v(vddq)[0]*(0.2+0.6*$code/64)
  set vh = "$&vh"
  set vdc = "$&vdc"

  * Resample on a 0.25 ps grid before measuring, because meas avg takes its window
  * from the nearest time points and the solver steps are up to 2 ps.
  linearize v(vref) v(clk) v(clkb)
  let vh = $vh
  let vdc = $vdc

  * pattern sums and worst edges: ones on edges 2 to 5, zeros on 6 to 9, 0011 on 10 to 17
  let sum = vector(3)*0
  let worst = vector(3)*0
  let k = 2
  while k le 17
    let n = floor(k/2)+1
    let odd = k-2*floor(k/2)
    let te = -1
    if odd eq 0
      meas tran te when v(clk)=$&vh rise=$&n > /dev/null
    else
      meas tran te when v(clkb)=$&vh rise=$&n > /dev/null
    end
    let tw = te+15e-12
    let va = -1
    if te gt 0
      meas tran va avg v(vref) from=$&te to=$&tw > /dev/null
    end
    if va lt 0
      set failed = 1
    end
    let p = 0
    if k gt 5
      let p = 1
    end
    if k gt 9
      let p = 2
    end
    let e = 1e3*(va-vdc)
    let sum[p] = sum[p]+e
    if abs(e) gt abs(worst[p])
      let worst[p] = e
    end
    let k = k+1
  end

  * pattern means, spread and the code's worst edge
  let mean = sum*0
  let mean[0] = sum[0]/4
  let mean[1] = sum[1]/4
  let mean[2] = sum[2]/8
  let spread = vecmax(mean)-vecmin(mean)
  let err = worst[0]
  if abs(worst[1]) gt abs(err)
    let err = worst[1]
  end
  if abs(worst[2]) gt abs(err)
    let err = worst[2]
  end
  let vmax = -1
  let vmin = -1
  meas tran vmax max v(vref) from=250e-12 to=2480e-12 > /dev/null
  meas tran vmin min v(vref) from=250e-12 to=2480e-12 > /dev/null
  if vmin lt 0
    set failed = 1
  end
  let pp = 1e3*(vmax-vmin)

  let m0 = mean[0]
  let m1 = mean[1]
  let m2 = mean[2]
  let w0 = worst[0]
  let w1 = worst[1]
  let w2 = worst[2]
  if $failed eq 0
    echo "c{$code}_ones_mean_mv = $&m0"
    echo "c{$code}_zeros_mean_mv = $&m1"
    echo "c{$code}_toggle_mean_mv = $&m2"
    echo "c{$code}_ones_worst_mv = $&w0"
    echo "c{$code}_zeros_worst_mv = $&w1"
    echo "c{$code}_toggle_worst_mv = $&w2"
    echo "c{$code}_err_mv = $&err"
    echo "c{$code}_spread_mv = $&spread"
    echo "c{$code}_pp_mv = $&pp"
  end

  * carry the worst code across runs
  let err_all = $err_all
  if abs(err) gt abs(err_all)
    set err_all = "$&err"
  end
  let spread_all = $spread_all
  if spread gt spread_all
    set spread_all = "$&spread"
  end
  destroy all
end

if $failed eq 0
  echo "vref_err_mv = $err_all"
  echo "vref_spread_mv = $spread_all"
else
  echo "vref_kick: a measure failed, no figures"
end
.endc
.end
