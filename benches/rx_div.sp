rx_div

* supplies
Vdd vdd 0 {vdd}

* delayed strobe, 4 GHz through 50 ohm with 25 ps edges, into a strobe buffer
Vck1 src_1 0 pulse(0 {vdd} 50p 25p 25p 100p 250p)
Vck2 src_2 0 pulse(0 {vdd} 50p 25p 25p 100p 250p)
Vck3 src_3 0 pulse(0 {vdd} 50p 25p 25p 100p 250p)
Rck1 src_1 in_1 50
Rck2 src_2 in_2 50
Rck3 src_3 in_3 50
Cin1 in_1 0 {0.15f*cscale*wscale}
Cin2 in_2 0 {0.15f*cscale*wscale}
Cin3 in_3 0 {0.15f*cscale*wscale}
Xbuf1 in_1 ck_1 vdd 0 rx_clkbuf
Xbuf2 in_2 ck_2 vdd 0 rx_clkbuf
Xbuf3 in_3 ck_3 vdd 0 rx_clkbuf

* strobe loads: 18 sampler clocks and 45 fF of route
Csmp1 ck_1 0 18f
Csmp2 ck_2 0 18f
Csmp3 ck_3 0 18f
Cr1 ck_1 0 {45f*cscale*wscale}
Cr2 ck_2 0 {45f*cscale*wscale}
Cr3 ck_3 0 {45f*cscale*wscale}

* reset from the logic, released at times unrelated to ck
Vrst1 rsrc_1 0 pwl(0 0 1013p 0 1038p {vdd})
Vrst2 rsrc_2 0 pwl(0 0 1191p 0 1216p {vdd})
Vrst3 rsrc_3 0 pwl(0 0 1397p 0 1422p {vdd})
Rrst1 rsrc_1 rst_1 1k
Rrst2 rsrc_2 rst_2 1k
Rrst3 rsrc_3 rst_3 1k
Crst1 rst_1 0 {0.15f*cscale*wscale}
Crst2 rst_2 0 {0.15f*cscale*wscale}
Crst3 rst_3 0 {0.15f*cscale*wscale}

* dividers
Xdiv1 ck_1 rst_1 ck2_1 ck2b_1 ck1_1 ck1b_1 vdd 0 rx_div
Xdiv2 ck_2 rst_2 ck2_2 ck2b_2 ck1_2 ck1b_2 vdd 0 rx_div
Xdiv3 ck_3 rst_3 ck2_3 ck2b_3 ck1_3 ck1b_3 vdd 0 rx_div

* each output: 30 fF of route, 72 slice flop clocks of 0.3 fF and the logic clock input
Co21 ck2_1 0 {30f*cscale*wscale+23f}
Co22 ck2_2 0 {30f*cscale*wscale+23f}
Co23 ck2_3 0 {30f*cscale*wscale+23f}
Cob21 ck2b_1 0 {30f*cscale*wscale+23f}
Cob22 ck2b_2 0 {30f*cscale*wscale+23f}
Cob23 ck2b_3 0 {30f*cscale*wscale+23f}
Co11 ck1_1 0 {30f*cscale*wscale+23f}
Co12 ck1_2 0 {30f*cscale*wscale+23f}
Co13 ck1_3 0 {30f*cscale*wscale+23f}
Cob11 ck1b_1 0 {30f*cscale*wscale+23f}
Cob12 ck1b_2 0 {30f*cscale*wscale+23f}
Cob13 ck1b_3 0 {30f*cscale*wscale+23f}

* starting states: all low, all high, mixed
.ic v(xdiv1.half_q)=0 v(xdiv1.half_qb)={vdd} v(xdiv1.quarter_q)=0 v(xdiv1.quarter_qb)={vdd}
.ic v(xdiv2.half_q)={vdd} v(xdiv2.half_qb)=0 v(xdiv2.quarter_q)={vdd} v(xdiv2.quarter_qb)=0
.ic v(xdiv2.half_m)=0 v(xdiv2.quarter_m)=0 v(xdiv2.sync1_m)={vdd} v(xdiv2.sync2_m)={vdd}
.ic v(xdiv3.half_q)={vdd} v(xdiv3.half_qb)=0 v(xdiv3.quarter_q)=0 v(xdiv3.quarter_qb)={vdd}
.ic v(xdiv3.half_m)={vdd} v(xdiv3.quarter_m)=0 v(xdiv3.sync1_m)={vdd}

.options noopiter gminsteps=0
.control
set noaskquit
let vd = @vdd[dc]
let half = vd/2
tran 1p 4.8n 0 1p

let runs = 3
let phase_errors = 0
let contract_errors = 0
let meas_errors = 0
let count_first = -1
let delay_sum = 0
let delay1_sum = 0
let edge_t = vector(14)

foreach run 1 2 3
  * release time
  let t_rel = -1
  meas tran m_rel when v(rst_$run)=$&half rise=1
  let t_rel = m_rel
  if t_rel < 0
    let meas_errors = meas_errors + 1
    let t_rel = 0
  end

  * outputs held low while reset is asserted, after the first ck edge
  let hold_max = vd
  meas tran m_hold2 max v(ck2_$run) from=400p to=$&t_rel
  meas tran m_hold1 max v(ck1_$run) from=400p to=$&t_rel
  let hold_max = max(m_hold2, m_hold1)
  if hold_max > half
    let contract_errors = contract_errors + 1
    echo "run $run: outputs not held low in reset"
  end

  * ck rising edges after release
  let j = 1
  while j < 14
    let edge_now = -1
    meas tran m_edge when v(ck_$run)=$&half rise=$&j td=$&t_rel
    let edge_now = m_edge
    if edge_now < 0
      let meas_errors = meas_errors + 1
    end
    let edge_t[j] = edge_now
    let j = j + 1
  end

  * first rising edges of ck2 and ck1
  let t2 = -1
  let t1 = -1
  meas tran m_t2 when v(ck2_$run)=$&half rise=1 td=$&t_rel
  meas tran m_t1 when v(ck1_$run)=$&half rise=1 td=$&t_rel
  let t2 = m_t2
  let t1 = m_t1
  if t2 < 0 or t1 < 0
    let meas_errors = meas_errors + 1
  end
  let n2 = 0
  let n1 = 0
  let j = 1
  while j < 14
    if edge_t[j] < t2
      let n2 = j
    end
    if edge_t[j] < t1
      let n1 = j
    end
    let j = j + 1
  end
  echo "run $run: release at $&t_rel s, ck2 first rises on ck edge $&n2, ck1 on ck edge $&n1"
  if count_first < 0
    let count_first = n1
    let delay_sum = t2 - edge_t[n2]
    let delay1_sum = t1 - edge_t[n1]
  end
  if n1 <> count_first
    let phase_errors = phase_errors + 1
  end
  if n1 <> n2 or n1 < 1 or n1 > 8
    let contract_errors = contract_errors + 1
    echo "run $run: ck1 does not start on a ck2 rising edge"
  end

  * each later output edge must follow its own ck edge within 100 ps
  let m = 1
  while m < 5
    let e_r2 = edge_t[n2 + 2*(m - 1)]
    let e_f2 = edge_t[n2 + 2*m - 1]
    let tr2 = -1
    let tf2 = -1
    let trb2 = -1
    let tfb2 = -1
    meas tran m_r2 when v(ck2_$run)=$&half rise=$&m td=$&t_rel
    meas tran m_f2 when v(ck2_$run)=$&half fall=$&m td=$&t_rel
    meas tran m_rb2 when v(ck2b_$run)=$&half rise=$&m td=$&t_rel
    meas tran m_fb2 when v(ck2b_$run)=$&half fall=$&m td=$&t_rel
    let tr2 = m_r2
    let tf2 = m_f2
    let trb2 = m_rb2
    let tfb2 = m_fb2
    let late = 100e-12
    if tr2 < e_r2 or tr2 > e_r2 + late or tfb2 < e_r2 or tfb2 > e_r2 + late
      let contract_errors = contract_errors + 1
      echo "run $run: ck2 rise or ck2b fall $&m off its ck edge"
    end
    if tf2 < e_f2 or tf2 > e_f2 + late or trb2 < e_f2 or trb2 > e_f2 + late
      let contract_errors = contract_errors + 1
      echo "run $run: ck2 fall or ck2b rise $&m off its ck edge"
    end
    let m = m + 1
  end
  let m = 1
  while m < 3
    let e_r1 = edge_t[n1 + 4*(m - 1)]
    let e_f1 = edge_t[n1 + 4*m - 2]
    let tr1 = -1
    let tf1 = -1
    let trb1 = -1
    let tfb1 = -1
    meas tran m_r1 when v(ck1_$run)=$&half rise=$&m td=$&t_rel
    meas tran m_f1 when v(ck1_$run)=$&half fall=$&m td=$&t_rel
    meas tran m_rb1 when v(ck1b_$run)=$&half rise=$&m td=$&t_rel
    meas tran m_fb1 when v(ck1b_$run)=$&half fall=$&m td=$&t_rel
    let tr1 = m_r1
    let tf1 = m_f1
    let trb1 = m_rb1
    let tfb1 = m_fb1
    if tr1 < e_r1 or tr1 > e_r1 + late or tfb1 < e_r1 or tfb1 > e_r1 + late
      let contract_errors = contract_errors + 1
      echo "run $run: ck1 rise or ck1b fall $&m off its ck edge"
    end
    if tf1 < e_f1 or tf1 > e_f1 + late or trb1 < e_f1 or trb1 > e_f1 + late
      let contract_errors = contract_errors + 1
      echo "run $run: ck1 fall or ck1b rise $&m off its ck edge"
    end
    let m = m + 1
  end
end

* figures, only when every measurement worked
if meas_errors > 0
  echo "rx_div: $&meas_errors measurements failed, no figures"
  quit 1
end
let delay_ps = delay_sum*1e12
let ck1_delay_ps = delay1_sum*1e12
echo "phase_errors = $&phase_errors"
echo "contract_errors = $&contract_errors"
echo "runs = $&runs"
echo "edges_to_ck1 = $&count_first"
echo "delay_ps = $&delay_ps"
echo "ck1_delay_ps = $&ck1_delay_ps"
.endc
.end
