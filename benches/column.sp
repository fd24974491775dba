column: trip point of each sense latch on its own read cell, in four patterns of the other columns' data, both modes, mismatch

* The operating point with preset storage nodes fails its direct Newton attempt, so go straight
* to gmin stepping. Each read keeps its steps under 50 ps: with longer ones the time step now and
* then collapsed inside the RWL buffer while the latches decided.
.option reltol=1e-3 noopiter noinit
.include benches/lines.inc
.include build/spice/sa_latch_array.spice
.include benches/sense_slice.inc

* TIMING
* One read an analysis: RWL_N falls, PRE falls and SMP falls at tread (t1), SAE rises sense ticks
* later and is held to the middle of the next t0, whose edge raises PRE again.
* refsel 0 is fast mode (SAE 2 ticks after t1, so t3), 1 retention (t6).
.param tick=1.25n edge=50p tread=0.2n sense=2 refsel=0
.param tsae={tread+sense*tick}

* STORED LEVELS
* sn0 to sn15 are the read cells of row A. Row B holds a high SN, and the rest of each column a
* high SN on even columns and a low one on odd columns, so both leakage cases load RBL.
.param sn0=0.5 sn1=0.5 sn2=0.5 sn3=0.5 sn4=0.5 sn5=0.5 sn6=0.5 sn7=0.5 sn8=0.5 sn9=0.5 sn10=0.5 sn11=0.5 sn12=0.5 sn13=0.5 sn14=0.5 sn15=0.5
.param bghigh={vdd-0.2}

VDD VDD 0 {vdd}
VSS VSS 0 0
Vrwla rwla_s 0 pwl(0 0 {tread} 0 {tread+edge} {vdd})
Vrwlb rwlb_s 0 0
Vpre pre_s 0 pwl(0 {vdd} {tread} {vdd} {tread+edge} 0 {tsae+tick} 0 {tsae+tick+edge} {vdd})
Vsmp smp_s 0 pwl(0 {vdd} {tread} {vdd} {tread+edge} 0)
Vsae sae_s 0 pwl(0 0 {tsae} 0 {tsae+edge} {vdd} {tsae+1.5*tick} {vdd} {tsae+1.5*tick+edge} 0)
Vrefsel refsel_s 0 {refsel*vdd}
Vref_en ref_en_s 0 {vdd}

* PRESET STORAGE NODES
* X of each read cell starts at VDD, as a cell that last held a low SN leaves it.
.ic v(xcol0.xa.sn)={sn0} v(xcol1.xa.sn)={sn1} v(xcol2.xa.sn)={sn2} v(xcol3.xa.sn)={sn3}
.ic v(xcol4.xa.sn)={sn4} v(xcol5.xa.sn)={sn5} v(xcol6.xa.sn)={sn6} v(xcol7.xa.sn)={sn7}
.ic v(xcol8.xa.sn)={sn8} v(xcol9.xa.sn)={sn9} v(xcol10.xa.sn)={sn10} v(xcol11.xa.sn)={sn11}
.ic v(xcol12.xa.sn)={sn12} v(xcol13.xa.sn)={sn13} v(xcol14.xa.sn)={sn14} v(xcol15.xa.sn)={sn15}
.ic v(xcol0.xa.x)={vdd} v(xcol1.xa.x)={vdd} v(xcol2.xa.x)={vdd} v(xcol3.xa.x)={vdd}
.ic v(xcol4.xa.x)={vdd} v(xcol5.xa.x)={vdd} v(xcol6.xa.x)={vdd} v(xcol7.xa.x)={vdd}
.ic v(xcol8.xa.x)={vdd} v(xcol9.xa.x)={vdd} v(xcol10.xa.x)={vdd} v(xcol11.xa.x)={vdd}
.ic v(xcol12.xa.x)={vdd} v(xcol13.xa.x)={vdd} v(xcol14.xa.x)={vdd} v(xcol15.xa.x)={vdd}
.ic v(xcol0.xb.sn)={bghigh} v(xcol1.xb.sn)={bghigh} v(xcol2.xb.sn)={bghigh} v(xcol3.xb.sn)={bghigh}
.ic v(xcol4.xb.sn)={bghigh} v(xcol5.xb.sn)={bghigh} v(xcol6.xb.sn)={bghigh} v(xcol7.xb.sn)={bghigh}
.ic v(xcol8.xb.sn)={bghigh} v(xcol9.xb.sn)={bghigh} v(xcol10.xb.sn)={bghigh} v(xcol11.xb.sn)={bghigh}
.ic v(xcol12.xb.sn)={bghigh} v(xcol13.xb.sn)={bghigh} v(xcol14.xb.sn)={bghigh} v(xcol15.xb.sn)={bghigh}
.ic v(xcol0.xrest.sn)={bghigh} v(xcol1.xrest.sn)=0 v(xcol2.xrest.sn)={bghigh} v(xcol3.xrest.sn)=0
.ic v(xcol4.xrest.sn)={bghigh} v(xcol5.xrest.sn)=0 v(xcol6.xrest.sn)={bghigh} v(xcol7.xrest.sn)=0
.ic v(xcol8.xrest.sn)={bghigh} v(xcol9.xrest.sn)=0 v(xcol10.xrest.sn)={bghigh} v(xcol11.xrest.sn)=0
.ic v(xcol12.xrest.sn)={bghigh} v(xcol13.xrest.sn)=0 v(xcol14.xrest.sn)={bghigh} v(xcol15.xrest.sn)=0

.param full=0
Vfull full 0 {full}

.control
setplot new
set keep = $curplot
let vd = @vdd[dc]
let vh = vd/2
set half = "$&vh"
let tick = 1.25e-9
let budget = 0.03
let full = @vfull[dc]

* JOBS
* A job is one trip search in one mode and one pattern of the other columns' data: 0 every
* column at its own failure level (all 16 latches searched at once), 1 fresh ones (low SN) in the
* other columns, 2 fresh zeros, 3 alternating ones and zeros. The first two jobs search every
* latch in pattern 0; the weakest latch is then searched alone in patterns 1 to 3, in its weaker
* mode, or in both modes where full is set.
let fresh_one = 0
let fresh_zero = vd - 0.1
let job_mode = vector(8)*0
let job_pattern = vector(8)*0
let job_mode[1] = 1
let jobs = 2
let searched = 0
let trip = vector(32)*0
let trip_sn = vector(32)*0
let slope_sn = vector(32)*0 - 3
let kick = vector(32)*0
let pattern_trip = vector(8)*0
let pattern_mode = vector(8)*0
let pattern_id = vector(8)*0
let weak = 0
let job = 0
while job < jobs
  let mode = job_mode[job]
  let pattern = job_pattern[job]
  let sense = 2 + 3*mode
  alterparam refsel = $&mode
  alterparam sense = $&sense
  let tsae = 0.2e-9 + sense*tick
  let tend = tsae + tick - 0.1e-9
  let stop = tend + 0.05e-9
  set end_at = "$&tend"
  set stop_at = "$&stop"
  let tolerance = 2e-3
  let reach = 0.02
  let past = 0.01
  let rounds = 12
  let mask = vector(16)*0 + 1
  let sn = vector(16)*0 + vd - 0.72 + 0.02*mode
  if pattern > 0
    let tolerance = 1e-3
    let reach = 0.004
    let past = 0.003
    let mask = vector(16)*0
    let mask[weak] = 1
    let c = 0
    while c < 16
      let sn[c] = fresh_one
      if pattern = 2
        let sn[c] = fresh_zero
      end
      if pattern = 3
        if c - 2*floor(c/2) > 0.5
          let sn[c] = fresh_zero
        end
      end
      let c = c + 1
    end
    let sn[weak] = trip_sn[16*mode + weak]
  end
  let sn_lo = vector(16)*0
  let sn_hi = vector(16)*0
  let d_lo = vector(16)*0 - 1
  let d_hi = vector(16)*0 + 1
  let sn_prev = vector(16)*0
  let d_prev = vector(16)*0
  let round = 0
  let open = 1
  while open > 0
    if round >= rounds
      echo Error: trip search left $&open latches open after $&rounds reads, mode $&mode pattern $&pattern
      quit 1
    end
    let c = 0
    while c < 16
      let x = sn[c]
      alterparam sn{$&c} = $&x
      let c = c + 1
    end
    reset
    save v(sae) v(vref) v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(rbl4) v(rbl5) v(rbl6) v(rbl7) v(rbl8) v(rbl9) v(rbl10) v(rbl11) v(rbl12) v(rbl13) v(rbl14) v(rbl15)
    + v(xsense.xsa0.vrefc) v(xsense.xsa1.vrefc) v(xsense.xsa2.vrefc) v(xsense.xsa3.vrefc) v(xsense.xsa4.vrefc) v(xsense.xsa5.vrefc) v(xsense.xsa6.vrefc) v(xsense.xsa7.vrefc)
    + v(xsense.xsa8.vrefc) v(xsense.xsa9.vrefc) v(xsense.xsa10.vrefc) v(xsense.xsa11.vrefc) v(xsense.xsa12.vrefc) v(xsense.xsa13.vrefc) v(xsense.xsa14.vrefc) v(xsense.xsa15.vrefc)
    + v(xsense.xsa0.outa) v(xsense.xsa0.outb) v(xsense.xsa1.outa) v(xsense.xsa1.outb) v(xsense.xsa2.outa) v(xsense.xsa2.outb) v(xsense.xsa3.outa) v(xsense.xsa3.outb)
    + v(xsense.xsa4.outa) v(xsense.xsa4.outb) v(xsense.xsa5.outa) v(xsense.xsa5.outb) v(xsense.xsa6.outa) v(xsense.xsa6.outb) v(xsense.xsa7.outa) v(xsense.xsa7.outb)
    + v(xsense.xsa8.outa) v(xsense.xsa8.outb) v(xsense.xsa9.outa) v(xsense.xsa9.outb) v(xsense.xsa10.outa) v(xsense.xsa10.outb) v(xsense.xsa11.outa) v(xsense.xsa11.outb)
    + v(xsense.xsa12.outa) v(xsense.xsa12.outb) v(xsense.xsa13.outa) v(xsense.xsa13.outb) v(xsense.xsa14.outa) v(xsense.xsa14.outb) v(xsense.xsa15.outa) v(xsense.xsa15.outb)
    tran 50p $stop_at
    set run = $curplot
    let reached = time[length(time) - 1]
    if reached < $stop_at - 1e-12
      echo Error: the read ended early at $&reached
      quit 1
    end

    * RBL - VREFC at SAE, the decision, and the kick at the decision
    * The kick is each input's move from SAE to the outputs' half swing, less RBL's own slope
    * over the 0.25 ns before SAE.
    meas tran ts when v(sae)=$half rise=1
    meas tran vr find v(vref) at=$&ts
    let tb = ts - 0.25e-9
    let d = vector(16)*0
    let up = vector(16)*0
    let kk = vector(16)*0
    let c = 0
    while c < 16
      meas tran rbc find v(rbl{$&c}) at=$&ts
      meas tran rbb find v(rbl{$&c}) at=$&tb
      meas tran vrc find v(xsense.xsa{$&c}.vrefc) at=$&ts
      meas tran oa find v(xsense.xsa{$&c}.outa) at=$end_at
      meas tran ob find v(xsense.xsa{$&c}.outb) at=$end_at
      let outsum = v(xsense.xsa{$&c}.outa) + v(xsense.xsa{$&c}.outb)
      let tdec = ts + 0.5e-9
      meas tran tdec when outsum=$half rise=1 from=$&ts
      meas tran rba find v(rbl{$&c}) at=$&tdec
      meas tran vra find v(xsense.xsa{$&c}.vrefc) at=$&tdec
      let d[c] = rbc - vr
      let kk[c] = (rba - rbc - (rbc - rbb)*(tdec - ts)/0.25e-9) - (vra - vrc)
      if ob > oa
        let up[c] = 1
      end
      let c = c + 1
    end
    setplot $keep
    let d = {$run}.d
    let up = {$run}.up
    let kk = {$run}.kk
    destroy $run
    let searched = searched + 1

    * brackets and the next levels
    let open = 0
    let c = 0
    while c < 16
      if mask[c] > 0.5
        if up[c] > 0.5
          if d[c] < d_hi[c]
            let d_hi[c] = d[c]
            let sn_hi[c] = sn[c]
          end
        else
          if d[c] > d_lo[c]
            let d_lo[c] = d[c]
            let sn_lo[c] = sn[c]
          end
        end
        if pattern = 0
          let kick[16*mode + c] = kk[c]
        end
        let slope = slope_sn[16*mode + c]
        if round > 0
          if abs(sn[c] - sn_prev[c]) > 2e-4
            let slope = (d[c] - d_prev[c])/(sn[c] - sn_prev[c])
          end
          if slope > -0.5
            let slope = -3
          end
        end
        let next = sn[c]
        if d_hi[c] < 0.5
          if d_lo[c] > -0.5
            let next = (sn_lo[c] + sn_hi[c])/2
          else
            let aim = d_hi[c] - reach
            if aim > -past
              let aim = -past
            end
            let next = sn[c] + (aim - d[c])/slope
          end
        else
          let aim = d_lo[c] + reach
          if aim < past
            let aim = past
          end
          let next = sn[c] + (aim - d[c])/slope
        end
        if next > sn[c] + 0.1
          let next = sn[c] + 0.1
        end
        if next < sn[c] - 0.1
          let next = sn[c] - 0.1
        end
        if d_hi[c] - d_lo[c] > tolerance
          let open = open + 1
        end
        if round = 1
          if pattern = 0
            let slope_sn[16*mode + c] = slope
          end
        end
        let sn_prev[c] = sn[c]
        let d_prev[c] = d[c]
        let sn[c] = next
        if pattern = 0
          let trip[16*mode + c] = (d_lo[c] + d_hi[c])/2
          let trip_sn[16*mode + c] = (sn_lo[c] + sn_hi[c])/2
        end
      end
      let c = c + 1
    end
    let round = round + 1
  end
  if pattern > 0
    let pattern_trip[job] = (d_lo[weak] + d_hi[weak])/2
    let pattern_mode[job] = mode
    let pattern_id[job] = pattern
  end
  echo job $&job mode $&mode pattern $&pattern closed after $&round reads

  * the weakest latch of pattern 0, searched alone in the fresh patterns
  if job = 1
    let worst = 0
    let c = 0
    while c < 32
      if abs(trip[c]) > worst
        let worst = abs(trip[c])
        let weak_at = c
      end
      let c = c + 1
    end
    let weak_mode = floor(weak_at/16)
    let weak = weak_at - 16*weak_mode
    let m = 0
    while m < 2
      let take = full
      if m = weak_mode
        let take = 1
      end
      if take > 0.5
        let p = 1
        while p < 4
          let job_mode[jobs] = m
          let job_pattern[jobs] = p
          let jobs = jobs + 1
          let p = p + 1
        end
      end
      let m = m + 1
    end
  end
  let job = job + 1
end

* FIGURES
* A kick that is not a number stops the run with no figure. The margin of each latch is B less
* its trip point; the weakest latch is judged in the worst of the four patterns.
let i = 0
while i < 32
  if abs(kick[i]) > 1
    echo Error: latch $&i has no kick
    quit 1
  end
  let i = i + 1
end
let margin = budget - abs(trip)
let worst_margin = vecmin(margin)
let spread = 0
let worst_pattern = 0
let m = 0
while m < 2
  let low = trip[16*m + weak]
  let high = low
  let j = 2
  while j < jobs
    if pattern_mode[j] = m
      let t = pattern_trip[j]
      if budget - abs(t) < worst_margin
        let worst_margin = budget - abs(t)
        let worst_pattern = pattern_id[j]
      end
      if t < low
        let low = t
      end
      if t > high
        let high = t
      end
    end
    let j = j + 1
  end
  if high - low > spread
    let spread = high - low
  end
  let m = m + 1
end
let offset_fast = trip[0,15]
let offset_ret = trip[16,31]
echo trip fast $&offset_fast
echo trip retention $&offset_ret
echo weakest latch $&weak mode $&weak_mode, trip in patterns 1 to 3: $&pattern_trip
let margin_mv = 1000*worst_margin
let trip_spread_mv = 1000*spread
let kick_diff_mv = 1000*vecmax(abs(kick))
let offset_fast_mv = 1000*mean(offset_fast)
let offset_ret_mv = 1000*mean(offset_ret)
let offset_sigma_mv = 1000*sqrt((mean((offset_fast - mean(offset_fast))^2) + mean((offset_ret - mean(offset_ret))^2))/2)
print margin_mv worst_pattern trip_spread_mv kick_diff_mv searched
print offset_fast_mv offset_ret_mv offset_sigma_mv
.endc
.end
