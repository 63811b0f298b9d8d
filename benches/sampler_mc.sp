* sampler offset under threshold mismatch

* supplies
Vdd vdd 0 {vdd}

* strobe as the lane delivers it
* A copy of the delay line's 1-fin and 4-fin output inverters drives rx_clkbuf, which carries
* the route and the other eight lines' slices of the lane's clk net.
.param slice_clk_ff=3.60f
Vclk clksrc 0 pulse(0 {vdd} 5p 20p 20p 105p 250p)
Rclk clksrc clkin 100
Nd1 split clkin 0 0 nmos_lvt l=20n nfin=1
Npd1 split clkin vdd vdd pmos_lvt l=20n nfin=1
Nd2 dout split 0 0 nmos_lvt l=20n nfin=4
Npd2 dout split vdd vdd pmos_lvt l=20n nfin=4
Csplit split 0 {0.15f*cscale*wscale}
Cdout dout 0 {0.15f*cscale*wscale}
Xbuf dout clkdrv vdd 0 rx_clkbuf
Cclk clkdrv 0 {(45f+0.15f)*cscale*wscale+8*slice_clk_ff+8*0.15f*cscale*wscale}
Vmclk clkdrv clk 0

* vref at half of vddq through the ladder impedance, byte route and the byte's decoupling
Vref vrefsrc 0 {vddq/2}
Rref vrefsrc vref {1k*rscale}
Cref vref 0 {30f*cscale*wscale}
Xdec0 vref 0 rx_vref_dcap
Xdec1 vref 0 rx_vref_dcap
Xdec2 vref 0 rx_vref_dcap
Xdec3 vref 0 rx_vref_dcap
Xdec4 vref 0 rx_vref_dcap
Xdec5 vref 0 rx_vref_dcap
Xdec6 vref 0 rx_vref_dcap
Xdec7 vref 0 rx_vref_dcap
Xdec8 vref 0 rx_vref_dcap

* input level about vddq/2 through 50 ohm into the pad, set by the search
Vin insrc 0 {vddq/2}
Rin insrc pad 50
Cpad pad 0 {5f*cscale*wscale}

* sampler under test and its loads
Xs pad vref clk q qb vdd 0 rx_sampler
Xfq q 0 fq vdd 0 rx_flop
Xfqb qb 0 fqb vdd 0 rx_flop
Cq q 0 {0.15f*cscale*wscale}
Cqb qb 0 {0.15f*cscale*wscale}

* previous decision held in the output latch
* Every search runs once after a 0 and once after a 1, so that any pull of the output
* stage's state on the threshold shows as hysteresis. The offset is the centre of the two.
.param history=0
.ic v(q)={history*vdd} v(qb)={(1-history)*vdd}

* starting guesses for the operating point
* Without them every run steps gmin or the sources for about 300 iterations, more than
* the transient itself, because the output latch and both load flops are bistable.
.nodeset v(clksrc)=0 v(clkin)=0 v(split)={vdd} v(dout)=0 v(xbuf.mid1)={vdd} v(xbuf.mid2)=0 v(xbuf.mid3)={vdd} v(clkdrv)=0 v(clk)=0
.nodeset v(vrefsrc)={vddq/2} v(vref)={vddq/2} v(insrc)={vddq/2} v(pad)={vddq/2}
.nodeset v(xs.outm)={vdd} v(xs.outp)={vdd} v(xs.fp)={vdd} v(xs.fm)={vdd} v(xs.tail)={0.75*vdd}
.nodeset v(xs.sinv)=0 v(xs.rinv)=0 v(xs.sbuf)={vdd} v(xs.rbuf)={vdd}
.nodeset v(xfq.ckn)={vdd} v(xfq.ckp)=0 v(xfq.m)={history*vdd} v(xfq.mb)={(1-history)*vdd}
.nodeset v(xfq.mf1)={vdd} v(xfq.mf2)=0 v(xfq.s)={(1-history)*vdd} v(fq)={history*vdd}
.nodeset v(xfq.sf1)={(1-history)*vdd} v(xfq.sf2)={(1-history)*vdd}
.nodeset v(xfqb.ckn)={vdd} v(xfqb.ckp)=0 v(xfqb.m)={(1-history)*vdd} v(xfqb.mb)={history*vdd}
.nodeset v(xfqb.mf1)={vdd} v(xfqb.mf2)=0 v(xfqb.s)={history*vdd} v(fqb)={(1-history)*vdd}
.nodeset v(xfqb.sf1)={history*vdd} v(xfqb.sf2)={history*vdd}

.control
set noaskquit

* threshold draws, written with the alter lines by scripts/sampler_mc.py
.include sampler_mc_draws.inc

* search settings in mV
* The limit is four times the largest threshold seen over the 64 seeds at any corner, so that
* a search on a changed circuit stops on the limit only when its offset is far out.
set limit = 80
set resolution = 0.2
set max_steps = 16
set margin = 0.5
set fine_range = 0.15

* read times in ps
* Reads are timed from the start of evaluation, where the outputs' common mode has fallen
* to 90% of the supply, because the lane's strobe buffer gives a slow clock edge whose
* 50% point says little about when the tail turns on. The outp-outm differential 4 ps
* later follows the input over tens of mV. At 9 ps it carries the latch's own offset too
* but follows only a few mV, so it steers the last steps. A decision can take 40 ps
* to reach q and qb near the threshold. The first run stops late enough for any clock edge, later
* ones just past the decision read.
set coarse_ps = 4
set fine_ps = 9
set decide_ps = 55
set late_ps = 100
set start_bound_ps = 150

* supply and input levels
op
let vsup = v(vdd)
let vmid = v(vrefsrc)
set vsup = "$&vsup"
set vmid = "$&vmid"
echo "# sample history x_mv q qb coarse_v fine_v clk_ps" > sampler_mc_steps.txt

* learnt from the search before
* Each analysis opens a new plot, so the search state is kept in shell variables. A search
* starts from the input-pair guess plus the last base, or from the first threshold less the
* last gap, and steers by the coarse differential that marked the last threshold (target).
set base = 0
set gap = 0
set target_0 = 0
set target_1 = 0
set slope = 0.011
set fine_slope = 0.28

let sample = 0
set sample = 0
while $sample lt $samples
  let sample = $sample + 1
  set sample = "$&sample"
  foreach history 0 1
    alterparam history = $history
    reset
    .include sampler_mc_alter.inc

    * start level, low end decided 0, high end decided 1
    if $history eq 0
      let x = $first_guess[$sample] + $base
      set target = $target_0
    else
      let x = $centre_0 - $gap
      set target = $target_1
    end
    set x = "$&x"
    set lo = -$limit
    set hi = $limit
    set lo_found = 0
    set hi_found = 0
    set steps = 0
    let reach = 0.4 * $resolution
    set reach = "$&reach"
    set fine_used = 0
    set last_width = 1e9
    set searching = 1
    while $searching
      let steps = $steps + 1
      set steps = "$&steps"

      * decide at x, with a longer run if the output latch is still moving
      let level = $vmid + $x * 1e-3
      alter vin = $&level
      set decide = $decide_ps
      set tries = 0
      set undecided = 1
      while $undecided
        let tries = $tries + 1
        set tries = "$&tries"
        let stop_time = ($start_bound_ps + $decide + 5) * 1e-12
        tran 1p $&stop_time 0 1p
        let vhalf = $vsup / 2
        let clk_time = -1
        let start_time = -1
        let q_end = -100
        let qb_end = -100
        let coarse = 1e9
        let fine = 1e9
        meas tran clk_time when v(clk)=$&vhalf rise=1
        let clk_ps = clk_time * 1e12
        let common = (v(xs.outp) + v(xs.outm)) / 2
        let start_level = 0.9 * $vsup
        meas tran start_time when common=$&start_level fall=1
        let diff = v(xs.outp) - v(xs.outm)
        let read_time = start_time + $coarse_ps * 1e-12
        meas tran coarse find diff at=$&read_time
        let read_time = start_time + $fine_ps * 1e-12
        meas tran fine find diff at=$&read_time
        let decide_time = start_time + $decide * 1e-12
        meas tran q_end find v(q) at=$&decide_time
        meas tran qb_end find v(qb) at=$&decide_time
        if (clk_time lt 0) or (start_time lt clk_time) or (q_end lt -50) or (qb_end lt -50) or (coarse gt 1e8) or (fine gt 1e8)
          echo "sampler_mc: a measure failed at sample $sample history $history"
          quit 1
        end
        let start_bound_ps = start_time * 1e12 + 5
        set start_bound_ps = "$&start_bound_ps"
        if abs(q_end - qb_end) ge vhalf
          set undecided = 0
        else
          if $tries ge 2
            echo "sampler_mc: undecided at sample $sample history $history x $x mV"
            quit 1
          end
          set decide = $late_ps
        end
      end
      echo "$sample $history $x $&q_end $&qb_end $&coarse $&fine $&clk_ps" >> sampler_mc_steps.txt

      * move the end that this decision belongs to
      let high = q_end gt qb_end
      set high = "$&high"
      if $high
        set hi = $x
        set hi_found = 1
        set hi_coarse = "$&coarse"
        set hi_fine = "$&fine"
      else
        set lo = $x
        set lo_found = 1
        set lo_coarse = "$&coarse"
        set lo_fine = "$&fine"
      end
      let width = $hi - $lo
      set width = "$&width"
      if $lo_found and $hi_found and ($width le $resolution)
        set searching = 0
      end
      if $searching and (abs($x) ge $limit)
        echo "sampler_mc: offset beyond $limit mV at sample $sample history $history"
        quit 1
      end
      if $steps ge $max_steps
        echo "sampler_mc: no threshold after $steps steps at sample $sample history $history"
        quit 1
      end

      * next level
      if $searching
        if $lo_found and $hi_found
          * Estimate from the fine differential at the ends inside its range, else from the
          * coarse one against the target, then aim just past the estimate toward the far end.
          * Bisect when the bracket stopped halving.
          let estimate = ($lo + $hi) / 2
          let fine_span = $hi_fine - $lo_fine
          let coarse_span = $hi_coarse - $lo_coarse
          let near_lo = abs($lo_fine) lt $fine_range
          let near_hi = abs($hi_fine) lt $fine_range
          if coarse_span gt 0
            let aim = $target
            if (aim lt $lo_coarse + 0.1 * coarse_span) or (aim gt $hi_coarse - 0.1 * coarse_span)
              let aim = ($lo_coarse + $hi_coarse) / 2
            end
            let estimate = $lo + (aim - $lo_coarse) * $width / coarse_span
          end
          if near_lo
            let estimate = $lo - $lo_fine / $fine_slope
          end
          if near_hi
            let estimate = $hi - $hi_fine / $fine_slope
          end
          if near_lo and near_hi and (fine_span gt 0)
            let estimate = $lo - $lo_fine * $width / fine_span
          end
          let closer_hi = ($hi - estimate) lt (estimate - $lo)
          let next = estimate + 0.4 * $resolution * (1 - 2 * closer_hi)
          if (next le $lo) or (next ge $hi) or ($width gt 0.5 * $last_width)
            let next = ($lo + $hi) / 2
          end
          set last_width = $width
        else
          * Step past the threshold from the fine differential where it is in range, else
          * from the coarse one, and at least by a reach that doubles while one side repeats.
          * Halve the fine slope when a step on it fell short, because it is far lower at ss.
          let direction = 1 - 2 * $high
          if $fine_used
            let fine_slope = max(0.01, $fine_slope / 2)
            set fine_slope = "$&fine_slope"
          end
          set fine_used = 0
          if abs(fine) lt $fine_range
            let move = -direction * fine / $fine_slope + 0.4 * $resolution
            set fine_used = 1
          else
            let move = -direction * (coarse - $target) / $slope + $margin
          end
          if move lt $reach
            let move = $reach
          end
          let reach = 2 * $reach
          set reach = "$&reach"
          let next = $x + move * direction
          if next lt -$limit
            let next = -$limit
          end
          if next gt $limit
            let next = $limit
          end
        end
        set x = "$&next"
      end
      destroy all
    end

    * learn base, gap, target and fine slope
    let centre = ($lo + $hi) / 2
    let target = ($lo_coarse + $hi_coarse) / 2
    let fine_slope = ($hi_fine - $lo_fine) / $width
    if fine_slope gt 0.01
      set fine_slope = "$&fine_slope"
    end
    if $history eq 0
      let base = centre - $first_guess[$sample]
      set base = "$&base"
      set centre_0 = "$&centre"
      set target_0 = "$&target"
    else
      let gap = $centre_0 - centre
      set gap = "$&gap"
      set target_1 = "$&target"
    end
    destroy all
  end
end

echo "sampler_mc_done = 1"
quit 0
.endc
.end
