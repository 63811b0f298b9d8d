* sampler bench measures

let vsup = -1
meas tran vsup find v(vdd) at=10p
let vh = vsup/2
let vlow = vsup/4
let vhigh = 0.75*vsup

* preset every measure so that a failed one is caught
let tc6 = -1
let qclk = -1
let vi1 = -1
let vi2 = -1
let qin = -1
let tr20 = -1
let tr80 = -1
let tf80 = -1
let tf20 = -1
let clkmax = -1
let clkmin = 1

* strobe edges and swing at the sampler clock pin, on cycles 4 and 5
let v20 = 0.2*vsup
let v80 = 0.8*vsup
meas tran tr20 when v(clk)=$&v20 rise=1 td=900p
meas tran tr80 when v(clk)=$&v80 rise=1 td=900p
meas tran tf80 when v(clk)=$&v80 fall=1 td=$&tr80
meas tran tf20 when v(clk)=$&v20 fall=1 td=$&tr80
meas tran clkmax max v(clk) from=900p to=1400p
meas tran clkmin min v(clk) from=900p to=1400p

* charge into clk over its rising edge
meas tran tc6 when v(clk)=$&vh rise=1 td=1400p
let tq1 = tc6 - 50p
let tq2 = tc6 + 80p
meas tran qclk integ i(vmclk) from=$&tq1 to=$&tq2

* charge into inp over the step from +20 mV to a full 1 after edge 7
meas tran vi1 find v(inp) at=1790p
meas tran vi2 find v(inp) at=1860p
meas tran qin integ i(vmin) from=1790p to=1860p

let bad = 0
if (vsup le 0) or (tc6 < 0) or (qclk < 0) or (qin < 0) or (vi1 < 0) or (vi2 lt vi1)
  let bad = 1
end
if (tr20 < 0) or (tr80 lt tr20) or (tf80 < 0) or (tf20 lt tf80) or (clkmax lt clkmin)
  let bad = 1
end

* the bench's sampled bits, 1 for +20 mV
* Edge 1 starts from the operating point, so decisions are read on edges 2 to 13.
compose want values 1 0 1 0 1 0 1 1 1 0 0 0 1
let wrong = 0
let holds = 0
let rise = 0
let fall = 0
let pair = 0
let edge = 1
while edge < 13
  let last = want[edge-1]
  let this = want[edge]
  let edge = edge + 1
  let start = 250p*edge - 100p
  let tc = -1
  let qd = -1
  let bd = -1
  meas tran tc when v(clk)=$&vh rise=1 td=$&start
  if tc < 0
    let bad = 1
    break
  end

  * read the pair 150 ps after clk, before the next edge
  let tread = tc + 150p
  meas tran qd find v(q) at=$&tread
  meas tran bd find v(qb) at=$&tread
  if (qd < -0.5) or (bd < -0.5)
    let bad = 1
    break
  end
  let right = (2*this - 1)*(qd - bd) ge vh
  if right eq 0
    let wrong = wrong + 1
  end

  * a repeated decision must hold both outputs from just before clk to just before the next edge
  if this eq last
    let hstart = tc - 50p
    let hstop = tc + 200p
    let qmin = -1
    let qmax = -1
    let bmin = -1
    let bmax = -1
    meas tran qmin min v(q) from=$&hstart to=$&hstop
    meas tran qmax max v(q) from=$&hstart to=$&hstop
    meas tran bmin min v(qb) from=$&hstart to=$&hstop
    meas tran bmax max v(qb) from=$&hstart to=$&hstop
    if (qmax < -0.5) or (bmax < -0.5)
      let bad = 1
      break
    end
    if this = 1
      let holds = holds + (qmin lt vhigh) + (bmax gt vlow)
    else
      let holds = holds + (qmax gt vlow) + (bmin lt vhigh)
    end
  end

  * time q and qb from clk on a changed decision, each within 150 ps
  if (this ne last) and (right eq 1)
    let tq = -1
    let tb = -1
    if this = 1
      meas tran tq when v(q)=$&vh rise=1 td=$&tc
      meas tran tb when v(qb)=$&vh fall=1 td=$&tc
    else
      meas tran tq when v(q)=$&vh fall=1 td=$&tc
      meas tran tb when v(qb)=$&vh rise=1 td=$&tc
    end
    let dq = 1e12*(tq - tc)
    let db = 1e12*(tb - tc)
    if (tq < 0) or (tb < 0) or (dq gt 150) or (db gt 150)
      let wrong = wrong + 1
    else
      if this = 1
        let rise = max(rise, dq)
      else
        let fall = max(fall, dq)
      end
      let pair = max(pair, max(dq, db))
    end
  end
end
if edge < 13
  let bad = 1
end

if bad = 0
  let cclk = 1e15*qclk/vsup
  let cin = 1e15*qin/(vi2 - vi1)
  let sedge = 1e12*max(tr80 - tr20, tf20 - tf80)
  let reach = 100*(clkmax - clkmin)/vsup
  echo "hold_failures = $&holds"
  echo "wrong_decisions = $&wrong"
  echo "cclk_ff = $&cclk"
  echo "cin_ff = $&cin"
  echo "strobe_edge_ps = $&sedge"
  echo "strobe_reach_pct = $&reach"
  if wrong = 0
    let res = max(pair, max(rise, fall))
    echo "resolve_ps = $&res"
    echo "resolve_rise_ps = $&rise"
    echo "resolve_fall_ps = $&fall"
    echo "resolve_pair_ps = $&pair"
  else
    echo "sampler: wrong decisions, so no resolution read"
  end
else
  echo "sampler: a measure failed, no figures"
end
