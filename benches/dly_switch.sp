dly_switch

* supplies, ramped from zero, and the supply value and wire load factor for the
* control block
Vdd vdd 0 pwl(0 0 100p {vdd})
Vsupply supply_ref 0 {vdd}
Vwire wire_ref 0 {wscale}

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

* delay code from the logic
* Each pin carries one bit of the Gray code of the index, level<bit> giving it by
* slot along the index path in the control block. The check script compares every
* pin with that path. The pins are driven by behavioural sources and not by PWL
* sources, because a PWL corner is a breakpoint that re-phases the 2 ps steps of
* every strobe edge then in flight. Those edges moved by up to 0.4 ps at ff.
* The code comes from one flop bank on the 500 MHz core clock, asynchronous to the
* strobe. Clock-to-output and route differences are estimated at up to 12 ps
* across the bus, 2 ps a bit, with 20 ps edges through the 1 kOhm source. The
* skew matters where several pins move, as in the jumps between boundaries. The
* low bits lead, so that a register edge between the bits of a jump from 8c+7 to
* 8c+15 takes index 8c, below both codes. Taking the coarse bit first would give
* 8c+8, between them.
.param write_first=2n write_slot={765.625p+250p*(wscale-1)} bit_skew=2p write_ramp=20p
.func code_slot(t, bit) {floor((t - write_first - bit*bit_skew)/write_slot)}
.func code_ramp(t, bit) {min(1, (t - write_first - bit*bit_skew - code_slot(t, bit)*write_slot)/write_ramp)}

* pin levels by slot along the index path
.func level6(slot) {pwl(slot, -1e+06, 0, 0, 0, 41, 0, 42, 1, 43, 0, 44, 1, 1e+06, 1)}
.func level5(slot) {pwl(slot, -1e+06, 0, 0, 0, 15, 0, 16, 1, 17, 0, 18, 1, 53, 1, 54, 0, 55, 1, 56, 0, 1e+06, 0)}
.func level4(slot) {pwl(slot, -1e+06, 0, 0, 0, 9, 0, 10, 1, 11, 0, 12, 1, 21, 1, 22, 0, 23, 1, 24, 0, 25, 1, 26, 0, 27, 1, 28, 0, 29, 1, 30, 0, 31, 1, 32, 0, 33, 1, 34, 0, 35, 1, 36, 0, 37, 1, 38, 0, 47, 0, 48, 1, 49, 0, 50, 1, 59, 1, 60, 0, 61, 1, 62, 0, 1e+06, 0)}
.func level3(slot) {pwl(slot, -1e+06, 0, 0, 0, 3, 0, 4, 1, 5, 0, 6, 1, 12, 1, 13, 0, 14, 1, 15, 0, 18, 0, 19, 1, 20, 0, 21, 1, 38, 1, 39, 0, 40, 1, 41, 0, 44, 0, 45, 1, 46, 0, 47, 1, 50, 1, 51, 0, 52, 1, 53, 0, 56, 0, 57, 1, 58, 0, 59, 1, 62, 1, 63, 0, 64, 1, 1e+06, 1)}
.func level2(slot) {pwl(slot, -1e+06, 0, 0, 0, 1, 1, 2, 0, 3, 1, 6, 1, 7, 0, 8, 1, 9, 0, 11, 0, 12, 1, 14, 1, 15, 0, 17, 0, 18, 1, 20, 1, 21, 0, 37, 0, 38, 1, 40, 1, 41, 0, 43, 0, 44, 1, 46, 1, 47, 0, 49, 0, 50, 1, 52, 1, 53, 0, 55, 0, 56, 1, 58, 1, 59, 0, 61, 0, 62, 1, 1e+06, 1)}
.func level1(slot) {pwl(slot, -1e+06, 1, 0, 1, 2, 1, 3, 0, 5, 0, 6, 1, 8, 1, 9, 0, 1e+06, 0)}
.func level0(slot) {pwl(slot, -1e+06, 0, 0, 0, 1e+06, 0)}

Bcode6 code6_src 0 V = {vdd}*(level6(code_slot(time, 6)) + (level6(code_slot(time, 6) + 1) - level6(code_slot(time, 6)))*code_ramp(time, 6))
Bcode5 code5_src 0 V = {vdd}*(level5(code_slot(time, 5)) + (level5(code_slot(time, 5) + 1) - level5(code_slot(time, 5)))*code_ramp(time, 5))
Bcode4 code4_src 0 V = {vdd}*(level4(code_slot(time, 4)) + (level4(code_slot(time, 4) + 1) - level4(code_slot(time, 4)))*code_ramp(time, 4))
Bcode3 code3_src 0 V = {vdd}*(level3(code_slot(time, 3)) + (level3(code_slot(time, 3) + 1) - level3(code_slot(time, 3)))*code_ramp(time, 3))
Bcode2 code2_src 0 V = {vdd}*(level2(code_slot(time, 2)) + (level2(code_slot(time, 2) + 1) - level2(code_slot(time, 2)))*code_ramp(time, 2))
Bcode1 code1_src 0 V = {vdd}*(level1(code_slot(time, 1)) + (level1(code_slot(time, 1) + 1) - level1(code_slot(time, 1)))*code_ramp(time, 1))
Bcode0 code0_src 0 V = {vdd}*(level0(code_slot(time, 0)) + (level0(code_slot(time, 0) + 1) - level0(code_slot(time, 0)))*code_ramp(time, 0))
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
set num_threads=1
let vd = @vsupply[dc]
let wire = @vwire[dc]

* index path
* Tracking moves the index by one at a time. The path visits each coarse boundary
* once, stepping up (8c+7 to 8c+8) and back down, and reaches the next boundary
* by a jump of one tap. The fine steps 3 to 4 and 11 to 12 change all three fine
* bits of the index, in an even and an odd coarse tap, and are taken both ways.
* At the boundary 47/48 the step is taken eight times each way, with the change
* instant moved through the strobe period.
let slots = 64
let path = vector(slots + 1)
let path[0] = 3
let path[1] = 4
let path[2] = 3
let path[3] = 7
let count = 4
let c = 0
while c < 15
  if c gt 0
    let path[count] = 8*c + 7
    let count = count + 1
  end
  let pairs = 1
  if c eq 5
    let pairs = 8
  end
  let p = 0
  while p < pairs
    let path[count] = 8*c + 8
    let path[count + 1] = 8*c + 7
    let count = count + 2
    let p = p + 1
  end
  if c eq 0
    let path[count] = 11
    let path[count + 1] = 12
    let path[count + 2] = 11
    let count = count + 3
  end
  let c = c + 1
end
if count ne slots + 1
  echo "dly_switch: the index path holds $&count points against $&slots changes, no figures"
  quit 1
end

* change instants
* A change comes every three strobe periods and a sixteenth, and one period more
* with doubled wire loads, as write_slot above gives. Each change lands 15.6 ps
* later in the strobe period than the one before, so the changes at 47/48 step
* through the period in 31.25 ps steps each way. The line takes a code on a clock
* edge from its selected tap and switches taps in the low phase after it, so the
* new delay reaches an output edge 1.1 to 2.8 strobe periods after the change and
* never within one period. The check script therefore reads the settled delay of
* each index from the last two edges of each kind before one period (the reach)
* after the next change, and an edge that had already moved there fails its settle
* check. With doubled wire loads the first rising edge from a new tap can lie up
* to 0.6 ps off the settled delay, so the slot holds a third edge.
let t_first = 2.0e-9
let slot_t = 765.625e-12 + 250e-12*(wire - 1)
let reach = 250e-12
let t_stop = t_first + slots*slot_t
let t_end = t_stop + reach + 100e-12

* plan for the check script, times in ps
echo "vdd $&vd" > dly_switch_plan.txt
let t_stop_ps = t_stop*1e12
let t_end_ps = t_end*1e12
echo "t_stop_ps $&t_stop_ps" >> dly_switch_plan.txt
echo "t_end_ps $&t_end_ps" >> dly_switch_plan.txt
let reach_ps = reach*1e12
echo "reach_ps $&reach_ps" >> dly_switch_plan.txt
let start = path[0]
echo "start $&start" >> dly_switch_plan.txt
let n = 1
while n <= slots
  let t_change_ps = (t_first + (n - 1)*slot_t)*1e12
  let from = path[n - 1]
  let to = path[n]
  echo "change $&t_change_ps $&from $&to" >> dly_switch_plan.txt
  let n = n + 1
end

* run
* The step limit is 2 ps, for the reason given at the options above.
set wr_singlescale
save v(dqs_t) v(dqs_c) v(strobe) v(strobeb) v(ck1) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 1p $&t_end 0 2p uic
wrdata dly_switch_waves.txt v(dqs_t) v(dqs_c) v(strobe) v(strobeb) v(ck1) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
