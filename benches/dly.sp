dly

* supplies, ramped from zero, and the supply value, wire load factor and
* temperature for the control block
Vdd vdd 0 pwl(0 0 100p {vdd})
Vsupply supply_ref 0 {vdd}
Vwire wire_ref 0 {wscale}
Btemp temp_ref 0 v=temper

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
Cdivt strobe 0 {divider_clk_ff}
Cdivc strobeb 0 {divider_clk_ff}

* Every run starts from zero with its supply ramped, because the line's registers
* and the self-biased receiver give no reliable operating point. KLU moved no
* delay by more than 0.01 ps.
.options klu

.control
set noaskquit
let vd = @vsupply[dc]
let half = vd/2
let wire = @vwire[dc]

* strobe timing
* The sources' edges start every UI from 100 ps and last 30 ps, and their first
* differential crossing is at 115 ps. Index 0 is read in the first strobe period
* after 1.25 ns, once the line has left the tap that its registers came up with.
let period = 250e-12
let ui = 125e-12
let first_edge = 115e-12
let source_start = 100e-12
let source_edge = 30e-12
let settle_period = 5
let settled = first_edge + settle_period*period
let setup = 40e-12 + 20e-12*(wire - 1)
let clock = vector(16)
let t_write = vector(128)
let t_take = vector(129)
let changed = vector(128)

* register clock on every tap
* A short run at index 0 times the rising edge of the register clock (ckb) on
* every tap after the input source's, so that each code can be written just
* ahead of the edge that takes it.
save v(xdl.ckb) v(xdl.tap0) v(xdl.tap1) v(xdl.tap2) v(xdl.tap3) v(xdl.tap4) v(xdl.tap5) v(xdl.tap6) v(xdl.tap7) v(xdl.tap8) v(xdl.tap9) v(xdl.tap10) v(xdl.tap11) v(xdl.tap12) v(xdl.tap13) v(xdl.tap14) v(xdl.tap15)
let t_clock = settled + 2.5*period
tran 1p $&t_clock 0 2p uic
let after = settled
foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let m_tap = -1
  meas tran m_tap when v(xdl.tap$tap)=$&half rise=1 td=$&after > /dev/null
  if m_tap lt 0
    echo "dly: tap $tap has no rising edge, no figures"
    quit 1
  end
  let clock[$tap] = m_tap - settled
  let after = m_tap
end
let m_ckb = -1
let after = settled + clock[0]
meas tran m_ckb when v(xdl.ckb)=$&half rise=1 td=$&after > /dev/null
if m_ckb lt 0 or m_ckb - after gt ui
  echo "dly: the register clock does not follow tap 0, no figures"
  quit 1
end
let lag = m_ckb - after
let k = 0
while k < 16
  let clock[k] = clock[k] + lag
  let k = k + 1
end
let clock_first = clock[0]*1e12
let clock_last = clock[15]*1e12
echo "register clock after the input: $&clock_first ps on tap 0, $&clock_last ps on tap 15"

* code schedule
* Each index is written on a rising or falling ramp of the input sources, the last
* one that ends setup (40 ps, 60 ps with doubled wire loads) or more before the
* register clock edge that takes it, so that a write adds no breakpoint of its
* own. An extra breakpoint moves the time steps of the edges in flight, and with
* them a delay by up to 0.2 ps. A fine index owns one strobe period and a coarse
* one two, because the first rising edge from a newly taken tap comes up to 0.5 ps
* early at ss with doubled wire loads. Index 128 stands for the edge that would
* take the next code.
let p = settle_period
let k = 1
while k < 129
  let t_take[k] = first_edge + p*period + clock[floor((k - 1)/8)]
  if k lt 128
    let t_write[k] = source_start + floor((t_take[k] - setup - source_edge - source_start)/ui)*ui
    let weight = 1
    let b = 0
    while floor(k/weight) - 2*floor(k/(2*weight)) eq 0
      let weight = 2*weight
      let b = b + 1
    end
    let changed[k] = b
  end
  let p = p + 1
  if k - 8*floor(k/8) eq 0
    let p = p + 1
  end
  let k = k + 1
end

* code sweep
* The strobe runs throughout and the index steps up by one, with the pins in the
* Gray code of the index. The line takes a new code on a rising edge of its
* register clock and moves its output edges from the next mux rise, and the edge
* that takes a code still carries the one before it. Each index is therefore read
* on the output edges of the mux rise whose register clock takes the next index.
foreach bit 0 1 2 3 4 5 6
  let wave = vector(4*127 + 2)
  let wave[0] = 0
  let wave[1] = 0
  let weight = 2^$bit
  let k = 1
  while k < 128
    let b0 = floor(k/weight) - 2*floor(k/(2*weight))
    let b1 = floor(k/(2*weight)) - 2*floor(k/(4*weight))
    let level = b0 + b1 - 2*b0*b1
    let wave[4*k - 2] = t_write[k]
    let wave[4*k - 1] = wave[4*k - 3]
    let wave[4*k] = t_write[k] + source_edge
    let wave[4*k + 1] = level*vd
    let k = k + 1
  end
  alter vcode$bit pwl = wave
end
* A 4 ps step limit moved single steps by up to 0.8 ps against 2 ps.
let t_end = t_take[128] + period
save v(dqs_t) v(dqs_c) v(strobe) v(strobeb) v(xdl.muxout) v(xdl.g0) v(xdl.g1) v(xdl.g2) v(xdl.g3) v(xdl.g4) v(xdl.g5) v(xdl.g6) v(temp_ref)
tran 1p $&t_end 0 2p uic
let temp_corner = v(temp_ref)[0]

* find each take
* Every index must be taken on the first register clock edge after its write,
* with its changed bit moving within a UI of that edge.
let failed = 0
let take = vector(129)
let k = 1
while k < 129
  let m_take = -1
  let m_bit = -1
  let after = t_take[k] - ui/2
  if k lt 128
    let after = t_write[k] + source_edge
  end
  meas tran m_take when v(xdl.ckb)=$&half rise=1 td=$&after > /dev/null
  if k lt 128
    foreach bit 0 1 2 3 4 5 6
      if changed[k] eq $bit
        meas tran m_bit when v(xdl.g$bit)=$&half cross=1 td=$&after > /dev/null
      end
    end
    if m_take lt 0 or m_bit lt m_take or m_bit gt m_take + ui
      let failed = failed + 1
      echo "index $&k: not taken on the edge after its write"
    end
  end
  if m_take lt 0
    let failed = failed + 1
  end
  let take[k] = m_take
  let k = k + 1
end
if failed gt 0
  echo "dly: $&failed indices were not taken as written, no figures"
  quit 1
end

* measure each index
let rise_ps = vector(128)
let fall_ps = vector(128)
let guess_r = 0
let guess_f = 0
echo "# k rise_ps fall_ps" > dly_table.txt
let k = 0
while k < 128
  let m_mux = -1
  let m_out_r = -1
  let m_outb_r = -1
  let m_in_r = -1
  let m_in_f = -1
  let after = take[k + 1] - ui
  meas tran m_mux when v(xdl.muxout)=$&half rise=1 td=$&after > /dev/null
  let after = m_mux + 1e-12
  meas tran m_out_r when v(strobe)=$&half rise=1 td=$&after > /dev/null
  let after = m_out_r + 1e-12
  meas tran m_outb_r when v(strobeb)=$&half rise=1 td=$&after > /dev/null

  * input edges: the first crossing after each output edge less the last delay
  * and half a period, so a delay may move by up to 125 ps from one index to the next
  let before_r = m_out_r - guess_r*1e-12 - 125e-12
  let before_f = m_outb_r - guess_f*1e-12 - 125e-12
  if k eq 0
    let before_r = m_out_r - 249e-12
    let before_f = m_outb_r - 249e-12
  end
  meas tran m_in_r when v(dqs_t)=v(dqs_c) rise=1 td=$&before_r > /dev/null
  meas tran m_in_f when v(dqs_t)=v(dqs_c) fall=1 td=$&before_f > /dev/null
  * The mux rise read must belong to the period after this index was taken.
  let early = 0
  if k gt 0
    if m_mux lt take[k]
      let early = 1
    end
  end
  if m_mux lt 0 or m_mux gt take[k + 1] or early eq 1 or m_out_r lt 0 or m_outb_r lt 0 or m_in_r lt 0 or m_in_f lt 0
    let failed = failed + 1
    echo "index $&k: no measurement"
  end
  let rise_ps[k] = (m_out_r - m_in_r)*1e12
  let fall_ps[k] = (m_outb_r - m_in_f)*1e12
  let guess_r = rise_ps[k]
  let guess_f = fall_ps[k]
  let rise_now = rise_ps[k]
  let fall_now = fall_ps[k]
  echo "$&k $&rise_now $&fall_now" >> dly_table.txt
  let k = k + 1
end
if failed gt 0
  echo "dly: $&failed indices failed to measure, no figures"
  quit 1
end

* figures of the sweep
let rise_step = rise_ps[1,127] - rise_ps[0,126]
let fall_step = fall_ps[1,127] - fall_ps[0,126]
let range_ps = min(rise_ps[127] - rise_ps[0], fall_ps[127] - fall_ps[0])
let max_step_ps = max(vecmax(rise_step), vecmax(fall_step))
let min_step_ps = min(vecmin(rise_step), vecmin(fall_step))
let tap_ps = (rise_ps[120] - rise_ps[0] + fall_ps[120] - fall_ps[0])/30
let fine_sum = 0
let c = 0
while c < 16
  let fine_sum = fine_sum + rise_ps[8*c + 7] - rise_ps[8*c] + fall_ps[8*c + 7] - fall_ps[8*c]
  let c = c + 1
end
let fine_ps = fine_sum/224
let delay0_ps = rise_ps[0]

* drift index
* Training takes the lowest index among passing runs within two indices of the
* widest. The window repeats every UI, so the chosen centre lies at most one UI
* plus half a window above index 0, and a window one UI wide is the worst case.
* The largest index training can choose is therefore the first one 1.5 UI
* (187.5 ps) above index 0 on both edges, or 127.
let drift_index = 127
let k = 127
while k gt 0
  if rise_ps[k] - rise_ps[0] ge 187.5 and fall_ps[k] - fall_ps[0] ge 187.5
    let drift_index = k
  end
  let k = k - 1
end
let sweep_rise_ps = rise_ps[drift_index]

* drift runs
* Each run holds the code at the drift index, starts from zero like the sweep,
* and reads the fifth strobe pulse, by which time the line has settled. A new
* transient under option temp gives the same delay as a separate run at that
* temperature. A condition that repeats an earlier one, such as 105 C at ss,
* takes that run's result.
let conditions = 5
let supply = vector(conditions)
let temperature = vector(conditions)
let supply[0] = vd
let supply[1] = 0.95*vd
let supply[2] = 1.05*vd
let supply[3] = vd
let supply[4] = vd
let temperature[0] = temp_corner
let temperature[1] = temp_corner
let temperature[2] = temp_corner
let temperature[3] = 0
let temperature[4] = 105
let drift_rise = vector(conditions)
let drift_fall = vector(conditions)
foreach bit 0 1 2 3 4 5 6
  let weight = 2^$bit
  let b0 = floor(drift_index/weight) - 2*floor(drift_index/(2*weight))
  let b1 = floor(drift_index/(2*weight)) - 2*floor(drift_index/(4*weight))
  let level = b0 + b1 - 2*b0*b1
  let hold = vector(4)
  let hold[0] = 0
  let hold[1] = level*vd
  let hold[2] = 1
  let hold[3] = level*vd
  alter vcode$bit pwl = hold
end
* Each run stops once the fifth pulse has left both phases. The fifth input fall
* crosses at 1.24 ns, and a quarter of the sweep's delay covers the slowest condition.
let t_drift = 1.24e-9 + 1.25e-12*max(rise_ps[drift_index], fall_ps[drift_index]) + 50e-12
let ramp = vector(6)
let ramp[0] = 0
let ramp[1] = 0
let ramp[2] = 100e-12
let ramp[4] = 1

* Vectors made with let belong to the plot of the run that made them, so each
* result comes back to the sweep's plot through a set variable.
set sweep_plot = $curplot
let j = 0
while j < conditions
  let supply_now = supply[j]
  let temp_now = temperature[j]
  let same = -1
  let i = j - 1
  while i ge 0
    if abs(supply[i] - supply_now) lt 1e-6 and abs(temperature[i] - temp_now) lt 1e-3
      let same = i
    end
    let i = i - 1
  end
  if same ge 0
    let drift_rise[j] = drift_rise[same]
    let drift_fall[j] = drift_fall[same]
    let rise_now = drift_rise[j]
    let fall_now = drift_fall[j]
    echo "drift run $&j: $&supply_now V, $&temp_now C, rise $&rise_now ps, fall $&fall_now ps, as run $&same"
    let j = j + 1
    continue
  end

  let half_now = supply_now/2
  let lead = (sweep_rise_ps - 125)*1e-12
  let ramp[3] = supply_now
  let ramp[5] = supply_now
  alter vdd pwl = ramp
  option temp=$&temp_now
  set half_s = "$&half_now"
  set lead_s = "$&lead"
  tran 1p $&t_drift 0 2p uic

  let m_in_r = -1
  let m_in_f = -1
  let m_out_r = -1
  let m_outb_r = -1
  meas tran m_in_r when v(dqs_t)=v(dqs_c) rise=5 > /dev/null
  meas tran m_in_f when v(dqs_t)=v(dqs_c) fall=5 > /dev/null
  let before = m_in_r + $lead_s
  meas tran m_out_r when v(strobe)=$half_s rise=1 td=$&before > /dev/null
  let before = m_in_f + $lead_s
  meas tran m_outb_r when v(strobeb)=$half_s rise=1 td=$&before > /dev/null
  let found = 1
  if m_in_r lt 0 or m_in_f lt 0 or m_out_r lt 0 or m_outb_r lt 0
    let found = 0
  end
  let rise_now = (m_out_r - m_in_r)*1e12
  let fall_now = (m_outb_r - m_in_f)*1e12
  set found_s = "$&found"
  set rise_s = "$&rise_now"
  set fall_s = "$&fall_now"
  setplot $sweep_plot

  if $found_s eq 0
    echo "dly: drift run $&j failed to measure, no figures"
    quit 1
  end
  let drift_rise[j] = $rise_s
  let drift_fall[j] = $fall_s
  echo "drift run $&j: $&supply_now V, $&temp_now C, rise $rise_s ps, fall $fall_s ps"
  let j = j + 1
end
option temp=$&temp_corner

* The first drift run repeats the sweep's conditions, so it must give the sweep's delay.
let repeat_err = abs(drift_rise[0] - sweep_rise_ps)
if repeat_err gt 1
  echo "dly: drift run differs from the sweep by $&repeat_err ps, no figures"
  quit 1
end
let step_mv = (supply[2] - supply[1])*1000
let path_ps_per_mv = max(drift_rise[1] - drift_rise[2], drift_fall[1] - drift_fall[2])/step_mv
let path_temp_ps = max(abs(drift_rise[4] - drift_rise[3]), abs(drift_fall[4] - drift_fall[3]))
let path_ps = drift_rise[0]
let path_vlow_ps = drift_rise[1]
let path_vhigh_ps = drift_rise[2]
let path_cold_ps = drift_rise[3]
let path_hot_ps = drift_rise[4]

echo "range_ps = $&range_ps"
echo "max_step_ps = $&max_step_ps"
echo "min_step_ps = $&min_step_ps"
echo "tap_ps = $&tap_ps"
echo "fine_ps = $&fine_ps"
echo "delay0_ps = $&delay0_ps"
echo "path_index = $&drift_index"
echo "path_ps = $&path_ps"
echo "path_vlow_ps = $&path_vlow_ps"
echo "path_vhigh_ps = $&path_vhigh_ps"
echo "path_cold_ps = $&path_cold_ps"
echo "path_hot_ps = $&path_hot_ps"
echo "path_ps_per_mv = $&path_ps_per_mv"
echo "path_temp_ps = $&path_temp_ps"
.endc
.end
