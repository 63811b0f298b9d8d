dly_switch

* supplies, ramped from zero, and the supply value for the control block
Vdd vdd 0 pwl(0 0 100p {vdd})
Vsupply supply_ref 0 {vdd}

* far-end strobe pads, 4 GHz with 30 ps edges through 50 ohm
Vdqst src_t 0 pulse(0 {vddq} 100p 30p 30p 95p 250p)
Vdqsc src_c 0 pulse({vddq} 0 100p 30p 30p 95p 250p)
Rdqst src_t dqs_t 50
Rdqsc src_c dqs_c 50
Cpadt dqs_t 0 {150f*cscale}
Cpadc dqs_c 0 {150f*cscale}

* receiver, with a dummy matching the delay line input on clkb
Xrx dqs_t dqs_c clk clkb vdd 0 rx_strobe
Cclk clk 0 {0.15f*cscale*wscale}
Cclkb clkb 0 {0.15f*cscale*wscale}
Nndum clkb_dummy clkb 0 0 nmos_lvt l=20n nfin=1
Npdum clkb_dummy clkb vdd vdd pmos_lvt l=20n nfin=1
Cdum clkb_dummy 0 {0.5f*cscale*wscale}

* delay code from the logic, written by the control block below
Vcode6 code6_src 0 pwl(0 0 1n 0)
Vcode5 code5_src 0 pwl(0 0 1n 0)
Vcode4 code4_src 0 pwl(0 0 1n 0)
Vcode3 code3_src 0 pwl(0 0 1n 0)
Vcode2 code2_src 0 pwl(0 0 1n 0)
Vcode1 code1_src 0 pwl(0 0 1n 0)
Vcode0 code0_src 0 pwl(0 0 1n 0)
Rc6 code6_src code6 1k
Rc5 code5_src code5 1k
Rc4 code4_src code4 1k
Rc3 code3_src code3 1k
Rc2 code2_src code2 1k
Rc1 code1_src code1 1k
Rc0 code0_src code0 1k

* code bus route
Ccode6 code6 0 {0.15f*cscale*wscale}
Ccode5 code5 0 {0.15f*cscale*wscale}
Ccode4 code4 0 {0.15f*cscale*wscale}
Ccode3 code3 0 {0.15f*cscale*wscale}
Ccode2 code2 0 {0.15f*cscale*wscale}
Ccode1 code1 0 {0.15f*cscale*wscale}
Ccode0 code0 0 {0.15f*cscale*wscale}

* delay line and strobe buffers
Xdl clk code6 code5 code4 code3 code2 code1 code0 dly_out dly_outb vdd 0 rx_dlyline
Cdo dly_out 0 {0.15f*cscale*wscale}
Cdob dly_outb 0 {0.15f*cscale*wscale}
Xbt dly_out strobe vdd 0 rx_clkbuf
Xbc dly_outb strobeb vdd 0 rx_clkbuf

* strobe loads
* Each phase carries its 45 fF route and the clock inputs of all nine slices with
* their local wire, as the lane's clock net does for the other eight slices plus
* the slice that the lane has on transistors. The true phase drives the byte
* divider, and the complement carries a copy of its clock input.
.param slice_clk_ff=3.60f slice_clkb_ff=3.84f divider_clk_ff=1.5f
Cnett strobe 0 {(45f+0.15f)*cscale*wscale+9*(slice_clk_ff+0.15f*cscale*wscale)}
Cnetc strobeb 0 {(45f+0.15f)*cscale*wscale+9*(slice_clkb_ff+0.15f*cscale*wscale)}
Cdivc strobeb 0 {divider_clk_ff}

* byte divider, reset released at a time unrelated to the strobe
Vrst rst_src 0 pwl(0 0 613p 0 638p {vdd})
Rrst rst_src rst_n 1k
Crst rst_n 0 {0.15f*cscale*wscale}
Xdiv strobe rst_n ck2 ck2b ck1 ck1b vdd 0 rx_div

* divider outputs: 30 fF of route, 72 slice flop clocks of 0.3 fF, the logic clock input
Cck2 ck2 0 {30f*cscale*wscale+23f}
Cck2b ck2b 0 {30f*cscale*wscale+23f}
Cck1 ck1 0 {30f*cscale*wscale+23f}
Cck1b ck1b 0 {30f*cscale*wscale+23f}

* The deck starts from zero with its supply ramped, because the line's registers
* and the self-biased receiver give no reliable operating point.
* A 1 TOhm shunt on every node and a 2 ps step limit together let the transient through
* the index walk at ff. With either alone, or with gear integration, the run stopped
* there with a time step too small.
.options klu rshunt=1e12

.control
set noaskquit
let vd = @vsupply[dc]
let half = vd/2

* walk of the delay index
* The index starts at 7 and crosses every coarse boundary upwards by one step
* (8c+7 to 8c+8), with a fine-only move between crossings, up to 127. It then
* comes back the same way, crossing every boundary downwards (8c+8 to 8c+7), and
* ends at 7 again, so the divider can be compared at equal delay. Changes are
* 340 ps apart, so coarse changes come every 680 ps, which walks their phase
* through the 250 ps strobe period in 10 ps steps and lets each one land before
* the next.
let steps = 60
let t_first = 2.3e-9
let step_t = 340e-12
let edge_t = 20e-12
let index = vector(steps + 1)
let index[0] = 7
let n = 1
while n <= 30
  let up = floor((n + 1)/2)
  let fine_now = 7*(1 - (n - 2*floor(n/2)))
  let index[n] = 8*up + fine_now
  let odd = n - 2*floor(n/2)
  let index[30 + n] = 8*(15 - floor((n - 1)/2)) - 1 + odd
  let n = n + 1
end

* code sources, one pwl point pair a change
foreach bit 0 1 2 3 4 5 6
  let wave = vector(4*steps + 2)
  let wave[0] = 0
  let n = 0
  while n <= steps
    let coarse = floor(index[n]/8)
    if $bit ge 3
      let weight = 2^($bit - 3)
      let b0 = floor(coarse/weight) - 2*floor(coarse/(2*weight))
      let b1 = floor(coarse/(2*weight)) - 2*floor(coarse/(4*weight))
      let level = b0 + b1 - 2*b0*b1
    else
      let weight = 2^$bit
      let level = floor(index[n]/weight) - 2*floor(index[n]/(2*weight))
    end
    if n eq 0
      let wave[1] = level*vd
    else
      let t_change = t_first + (n - 1)*step_t
      let wave[4*n - 2] = t_change
      let wave[4*n - 1] = wave[4*n - 3]
      let wave[4*n] = t_change + edge_t
      let wave[4*n + 1] = level*vd
    end
    let n = n + 1
  end
  alter vcode$bit pwl = wave
end

* run
* The step limit is 2 ps, for the reason given at the options above.
let t_end = t_first + (steps - 1)*step_t + 1.9e-9
save v(strobe) v(strobeb) v(ck1)
tran 1p $&t_end 0 2p uic

* Runts: every high and low pulse on both strobe phases from the first pulse
* after reset to near the end must be at least 50 ps wide, 40% of the half period.
let min_width = 50e-12
let runts = 0
let pulses = 0
let min_pulse = 1
let meas_errors = 0
let t_from = 1.2e-9
let t_stop = t_end - 0.5e-9
foreach node strobe strobeb
  let t_at = t_from
  while t_at lt t_stop
    let m_r = -1
    let m_f = -1
    let m_n = -1
    meas tran m_r when v($node)=$&half rise=1 td=$&t_at > /dev/null
    meas tran m_f when v($node)=$&half fall=1 td=$&m_r > /dev/null
    meas tran m_n when v($node)=$&half rise=1 td=$&m_f > /dev/null
    if m_r lt 0 or m_f lt 0 or m_n lt 0
      let meas_errors = meas_errors + 1
      let t_at = t_stop
    else
      let pulses = pulses + 1
      let min_pulse = min(min_pulse, min(m_f - m_r, m_n - m_f))
      if m_f - m_r lt min_width
        let runts = runts + 1
        echo "runt: $node high for $&m_f - $&m_r s"
      end
      if m_n - m_f lt min_width
        let runts = runts + 1
        echo "runt: $node low from $&m_f s"
      end
      let t_at = m_f
    end
  end
end

* Divider phase: the first ck1 rise after a reference time, against the strobe
* source, before the walk and after it at the same index. A slip moves ck1 by
* one strobe period (250 ps) or more.
let m_c0 = -1
let m_c1 = -1
meas tran m_c0 when v(ck1)=$&half rise=1 td=1.2e-9 > /dev/null
let t_late = t_end - 1.2e-9
meas tran m_c1 when v(ck1)=$&half rise=1 td=$&t_late > /dev/null
if m_c0 lt 0 or m_c1 lt 0
  let meas_errors = meas_errors + 1
end
let period = 1e-9
let phase0 = m_c0 - period*floor(m_c0/period)
let phase1 = m_c1 - period*floor(m_c1/period)
let shift_ps = (phase1 - phase0)*1e12
let shift_ps = shift_ps - 1000*floor((shift_ps + 500)/1000)
let slips = floor(shift_ps/250 + 0.5)
let residue_ps = abs(shift_ps - 250*slips)
if residue_ps gt 40
  let meas_errors = meas_errors + 1
  echo "divider shift of $&shift_ps ps is no whole number of strobe periods"
end
let phase_errors = 0
if slips ne 0
  let phase_errors = 1
end

* A strobe that stops gives few pulses and no figures. A lost pulse shows as a slip.
let expected = 2*floor((t_stop - t_from)/250e-12)
if meas_errors gt 0 or pulses lt expected/2
  echo "dly_switch: $&meas_errors failed measurements, $&pulses pulses, no figures"
  quit 1
end
echo "runts = $&runts"
echo "phase_errors = $&phase_errors"
echo "pulses = $&pulses"
let min_pulse_ps = min_pulse*1e12
echo "min_pulse_ps = $&min_pulse_ps"
echo "ck1_shift_ps = $&shift_ps"
.endc
.end
