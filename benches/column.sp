column: trip point of each sense latch on its own read cell, in four patterns of the other columns' data, both modes, mismatch

* The operating point fails its direct Newton attempt, so go straight to gmin stepping. A search
* read keeps its steps under 100 ps and ends 0.7 ns after SAE, where the outputs have split; the
* decision check keeps them under 50 ps.
.option reltol=1e-3 noopiter noinit
.include benches/lines.inc
.include build/spice/sa_latch_array.spice
.include benches/sense_slice.inc

* TIMING
* One read an analysis. Row A is written through its write word line during the operating point,
* which falls at 20 ps. RWL_N, PRE and SMP fall at tread (t1), SAE rises sense ticks later and is
* held to the middle of the next tick, whose edge raises PRE again. refsel 0 is fast mode (SAE 2
* ticks after t1, so t3), 1 retention (t6).
.param tick=1.25n edge=50p tread=0.2n sense=2 refsel=0
.param tsae={tread+sense*tick}

VDD VDD 0 {vdd}
VSS VSS 0 0
Vwwla WWLA 0 pwl(0 {vpp} 20p {vpp} 70p 0)
Vrwla rwla_s 0 pwl(0 0 {tread} 0 {tread+edge} {vdd})
Vrwlb rwlb_s 0 0
Vpre pre_s 0 pwl(0 {vdd} {tread} {vdd} {tread+edge} 0 {tsae+tick} 0 {tsae+tick+edge} {vdd})
Vsmp smp_s 0 pwl(0 {vdd} {tread} {vdd} {tread+edge} 0)
Vsae sae_s 0 pwl(0 0 {tsae} 0 {tsae+edge} {vdd} {tsae+1.5*tick} {vdd} {tsae+1.5*tick+edge} 0)
Vrefsel refsel_s 0 {refsel*vdd}
Vref_en ref_en_s 0 {vdd}

* WRITE LEVELS OF ROW A
* The search moves each read cell through the level that its write bit line gives it.
Vwbla0 WBLA0 0 0.5
Vwbla1 WBLA1 0 0.5
Vwbla2 WBLA2 0 0.5
Vwbla3 WBLA3 0 0.5
Vwbla4 WBLA4 0 0.5
Vwbla5 WBLA5 0 0.5
Vwbla6 WBLA6 0 0.5
Vwbla7 WBLA7 0 0.5
Vwbla8 WBLA8 0 0.5
Vwbla9 WBLA9 0 0.5
Vwbla10 WBLA10 0 0.5
Vwbla11 WBLA11 0 0.5
Vwbla12 WBLA12 0 0.5
Vwbla13 WBLA13 0 0.5
Vwbla14 WBLA14 0 0.5
Vwbla15 WBLA15 0 0.5

* PRESET STORAGE NODES
* Row B holds a high SN, and the rest of each column a high SN on even columns and a low one on
* odd columns, so both leakage cases load RBL. X of each read cell starts at VDD, as a cell that
* last held a low SN leaves it.
.param bghigh={vdd-0.2}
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

* full = 1 searches the weakest latch in the fresh patterns in both modes, to 1 mV, and checks
* every latch's decision at the edge that raises PRE.
.param full=0
Vfull full 0 {full}

* Q and its complement start at qinit and its opposite, for the decision check.
.param qinit=0
.ic v(q0)={qinit} v(q1)={qinit} v(q2)={qinit} v(q3)={qinit} v(q4)={qinit} v(q5)={qinit} v(q6)={qinit} v(q7)={qinit}
.ic v(q8)={qinit} v(q9)={qinit} v(q10)={qinit} v(q11)={qinit} v(q12)={qinit} v(q13)={qinit} v(q14)={qinit} v(q15)={qinit}
.ic v(xsense.xsa0.qb)={vdd-qinit} v(xsense.xsa1.qb)={vdd-qinit} v(xsense.xsa2.qb)={vdd-qinit} v(xsense.xsa3.qb)={vdd-qinit}
.ic v(xsense.xsa4.qb)={vdd-qinit} v(xsense.xsa5.qb)={vdd-qinit} v(xsense.xsa6.qb)={vdd-qinit} v(xsense.xsa7.qb)={vdd-qinit}
.ic v(xsense.xsa8.qb)={vdd-qinit} v(xsense.xsa9.qb)={vdd-qinit} v(xsense.xsa10.qb)={vdd-qinit} v(xsense.xsa11.qb)={vdd-qinit}
.ic v(xsense.xsa12.qb)={vdd-qinit} v(xsense.xsa13.qb)={vdd-qinit} v(xsense.xsa14.qb)={vdd-qinit} v(xsense.xsa15.qb)={vdd-qinit}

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
* column at its own failure level (all 16 latches searched at once), 1 fresh ones (a low SN) in
* the other columns, 2 fresh zeros, 3 alternating ones and zeros. Jobs 0 and 1 search every latch
* in pattern 0. Where full is set, the weakest latch is then searched alone in patterns 1 to 3 in
* both modes, starting from its bracket in pattern 0; otherwise a read or two bound each pattern.
let fresh_one = 0
let fresh_zero = vd
let job_mode = vector(8)*0
let job_pattern = vector(8)*0
let job_mode[1] = 1
let jobs = 2
let searched = 0
let trip = vector(32)*0
let trip_level = vector(32)*0
let bracket_lo = vector(32)*0
let bracket_hi = vector(32)*0
let trip_slope = vector(32)*0 - 2
let kick = vector(32)*0
let pattern_trip = vector(8)*0
let pattern_mode = vector(8)*0
let pattern_id = vector(8)*0
let check_trip = vector(3)*0
let check_mode = vector(3)*0
let check_id = vector(3)*0
let checks = 0
let weak = 0
let job = 0
while job < jobs
  let mode = job_mode[job]
  let pattern = job_pattern[job]
  let sense = 2 + 3*mode
  alterparam refsel = $&mode
  alterparam sense = $&sense
  reset
  let tsae = 0.2e-9 + sense*tick
  let tend = tsae + 0.7e-9
  let stop = tend + 0.05e-9
  set end_at = "$&tend"
  set stop_at = "$&stop"
  let tolerance = 2e-3
  let reach = 0.008
  let past = 0.004
  let rounds = 12
  let mask = vector(16)*0 + 1
  let level = vector(16)*0 + vd - 0.62
  if mode > 0
    let level = trip_level[0,15] + 0.07
  end
  if pattern > 0
    if full > 0.5
      let tolerance = 1e-3
    end
    let reach = 0.004
    let past = 0.003
    let mask = vector(16)*0
    let mask[weak] = 1
    let c = 0
    while c < 16
      let level[c] = fresh_one
      if pattern = 2
        let level[c] = fresh_zero
      end
      if pattern = 3
        if c - 2*floor(c/2) > 0.5
          let level[c] = fresh_zero
        end
      end
      let c = c + 1
    end
    let level[weak] = bracket_lo[16*mode + weak]
  end
  let level_lo = vector(16)*0
  let level_hi = vector(16)*0
  let d_lo = vector(16)*0 - 1
  let d_hi = vector(16)*0 + 1
  let level_prev = vector(16)*0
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
      let x = level[c]
      alter @vwbla{$&c}[dc] = $&x
      let c = c + 1
    end
    save v(sae) v(vref) v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(rbl4) v(rbl5) v(rbl6) v(rbl7) v(rbl8) v(rbl9) v(rbl10) v(rbl11) v(rbl12) v(rbl13) v(rbl14) v(rbl15)
    + v(xsense.xsa0.vrefc) v(xsense.xsa1.vrefc) v(xsense.xsa2.vrefc) v(xsense.xsa3.vrefc) v(xsense.xsa4.vrefc) v(xsense.xsa5.vrefc) v(xsense.xsa6.vrefc) v(xsense.xsa7.vrefc)
    + v(xsense.xsa8.vrefc) v(xsense.xsa9.vrefc) v(xsense.xsa10.vrefc) v(xsense.xsa11.vrefc) v(xsense.xsa12.vrefc) v(xsense.xsa13.vrefc) v(xsense.xsa14.vrefc) v(xsense.xsa15.vrefc)
    + v(xsense.xsa0.outa) v(xsense.xsa0.outb) v(xsense.xsa1.outa) v(xsense.xsa1.outb) v(xsense.xsa2.outa) v(xsense.xsa2.outb) v(xsense.xsa3.outa) v(xsense.xsa3.outb)
    + v(xsense.xsa4.outa) v(xsense.xsa4.outb) v(xsense.xsa5.outa) v(xsense.xsa5.outb) v(xsense.xsa6.outa) v(xsense.xsa6.outb) v(xsense.xsa7.outa) v(xsense.xsa7.outb)
    + v(xsense.xsa8.outa) v(xsense.xsa8.outb) v(xsense.xsa9.outa) v(xsense.xsa9.outb) v(xsense.xsa10.outa) v(xsense.xsa10.outb) v(xsense.xsa11.outa) v(xsense.xsa11.outb)
    + v(xsense.xsa12.outa) v(xsense.xsa12.outb) v(xsense.xsa13.outa) v(xsense.xsa13.outb) v(xsense.xsa14.outa) v(xsense.xsa14.outb) v(xsense.xsa15.outa) v(xsense.xsa15.outb)
    tran 50p $stop_at 0 100p
    set run = $curplot
    let reached = time[length(time) - 1]
    if reached < $stop_at - 1e-12
      echo Error: the read ended early at $&reached
      quit 1
    end

    * RBL - VREF at SAE, the decision, and the kick at the decision
    * VREF is the tap on the line, which every latch sampled before RWL_N fell. The kick is the
    * move of RBL against VREFC from SAE to the outputs' half swing, less RBL's own slope over the
    * 0.25 ns before SAE.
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
    * A read cell's RBL falls as its level rises, by about 1.6 mV a mV far from the trip point and
    * 2.4 near it (tt). Until a latch has read both ways, its next read aims reach beyond its
    * nearest read, and at least past beyond zero, on the unseen side, placed by the slope of its
    * last two reads that differ by more than 5 mV. Then its bracket is bisected, the level placed
    * by interpolation between the bracket's ends; a bracket wider than four reach whose nearer end
    * to zero lies within two reach of it is entered reach from that end, as a far first read
    * leaves it. A fresh-pattern search tries its pattern-0 bracket first. Retention-mode reads
    * start from 1.6 times the fast-mode slope (tt), as RBL falls for five ticks before SAE, not two.
    let open = 0
    let c = 0
    while c < 16
      if mask[c] > 0.5
        if up[c] > 0.5
          if d[c] < d_hi[c]
            let d_hi[c] = d[c]
            let level_hi[c] = level[c]
          end
        else
          if d[c] > d_lo[c]
            let d_lo[c] = d[c]
            let level_lo[c] = level[c]
          end
        end
        if pattern = 0
          let kick[16*mode + c] = kk[c]
        end
        let slope = -2
        if round = 0
          if mode > 0
            let slope = 1.6*trip_slope[c]
          end
        else
          if abs(d[c] - d_prev[c]) > 5e-3
            if abs(level[c] - level_prev[c]) > 2e-4
              let slope = (d[c] - d_prev[c])/(level[c] - level_prev[c])
            end
          else
            let slope = trip_slope[16*mode + c]
          end
          if slope > -0.5
            let slope = -2
          end
          if pattern = 0
            let trip_slope[16*mode + c] = slope
          end
        end
        let next = level[c]
        if d_hi[c] < 0.5
          if d_lo[c] > -0.5
            let aim = (d_lo[c] + d_hi[c])/2
            if d_hi[c] - d_lo[c] > 4*reach
              if abs(d_hi[c]) < abs(d_lo[c])
                if abs(d_hi[c]) < 2*reach
                  let aim = d_hi[c] - reach
                end
              else
                if abs(d_lo[c]) < 2*reach
                  let aim = d_lo[c] + reach
                end
              end
            end
            let next = level_lo[c]
            if d_hi[c] - d_lo[c] > 1e-4
              let next = level_lo[c] + (aim - d_lo[c])*(level_hi[c] - level_lo[c])/(d_hi[c] - d_lo[c])
            end
          else
            let aim = d_hi[c] - reach
            if aim > -past
              let aim = -past
            end
            let next = level[c] + (aim - d[c])/slope
          end
        else
          let aim = d_lo[c] + reach
          if aim < past
            let aim = past
          end
          let next = level[c] + (aim - d[c])/slope
        end
        if pattern > 0
          if round = 0
            let next = bracket_hi[16*mode + c]
          end
        end
        if next > level[c] + 0.25
          let next = level[c] + 0.25
        end
        if next < level[c] - 0.25
          let next = level[c] - 0.25
        end
        if d_hi[c] - d_lo[c] > tolerance
          let open = open + 1
        end
        let level_prev[c] = level[c]
        let d_prev[c] = d[c]
        let level[c] = next
        if pattern = 0
          let trip[16*mode + c] = (d_lo[c] + d_hi[c])/2
          let trip_level[16*mode + c] = (level_lo[c] + level_hi[c])/2
          let bracket_lo[16*mode + c] = level_lo[c]
          let bracket_hi[16*mode + c] = level_hi[c]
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
    if full > 0.5
      let m = 0
      while m < 2
        let p = 1
        while p < 4
          let job_mode[jobs] = m
          let job_pattern[jobs] = p
          let jobs = jobs + 1
          let p = p + 1
        end
        let m = m + 1
      end
    else

      * FRESH PATTERNS, A READ OR TWO EACH
      * The weakest latch's read cell is set 1.5 mV past its pattern-0 trip point on its failing
      * side while the other columns hold the pattern. A decision on the near side bounds the
      * pattern's trip point on that side by the level read; any other decision searches the
      * pattern in full.
      let sense = 2 + 3*weak_mode
      alterparam refsel = $&weak_mode
      alterparam sense = $&sense
      reset
      let tsae = 0.2e-9 + sense*tick
      let tend = tsae + 0.7e-9
      let stop = tend + 0.05e-9
      set end_at = "$&tend"
      set stop_at = "$&stop"
      let side = 1
      if trip[weak_at] < 0
        let side = -1
      end
      let p = 1
      while p < 4
        let aim = trip[weak_at] + side*1.5e-3
        let x_weak = trip_level[weak_at] + side*1.5e-3/trip_slope[weak_at]
        let tries = 0
        let settled = 0
        while settled < 0.5
          let c = 0
          while c < 16
            let x = fresh_one
            if p = 2
              let x = fresh_zero
            end
            if p = 3
              if c - 2*floor(c/2) > 0.5
                let x = fresh_zero
              end
            end
            if c = weak
              let x = x_weak
            end
            alter @vwbla{$&c}[dc] = $&x
            let c = c + 1
          end
          set latch_at = "$&weak"
          save v(sae) v(vref) v(rbl{$latch_at}) v(xsense.xsa{$latch_at}.outa) v(xsense.xsa{$latch_at}.outb)
          tran 50p $stop_at 0 100p
          set run = $curplot
          let reached = time[length(time) - 1]
          if reached < $stop_at - 1e-12
            echo Error: the read ended early at $&reached
            quit 1
          end
          meas tran ts when v(sae)=$half rise=1
          meas tran vr find v(vref) at=$&ts
          meas tran rbc find v(rbl{$latch_at}) at=$&ts
          meas tran oa find v(xsense.xsa{$latch_at}.outa) at=$end_at
          meas tran ob find v(xsense.xsa{$latch_at}.outb) at=$end_at
          let seen = rbc - vr
          let split = ob - oa
          setplot $keep
          let seen = {$run}.seen
          let split = {$run}.split
          destroy $run
          let searched = searched + 1
          let tries = tries + 1

          * The neighbours move RBL a little at the same level, so a read that lands more than
          * 1 mV beyond its aim is placed again once, from the level it gave.
          let settled = 1
          if split*side > 0
            if side*(seen - aim) > 1e-3
              if tries < 2
                let x_weak = x_weak + (aim - seen)/trip_slope[weak_at]
                let settled = 0
              end
            end
            if settled > 0.5
              let check_trip[checks] = seen
              let check_mode[checks] = weak_mode
              let check_id[checks] = p
              let checks = checks + 1
            end
          else
            let job_mode[jobs] = weak_mode
            let job_pattern[jobs] = p
            let jobs = jobs + 1
          end
        end
        let p = p + 1
      end
    end
  end
  let job = job + 1
end

* DECISION AT THE NEXT EDGE
* In full runs every read cell is set B past its latch's trip point, both ways, in fast mode,
* with Q preset to the other level; PRE rises at the next tick's edge while SAE is still high. A
* latch whose outputs have not split by half the supply at that edge, or that decides the wrong
* way, is counted. Its decision time runs from SAE to Q within 10% of its new rail.
let tsae = 0.2e-9 + 2*tick
let tedge = tsae + tick
let tfall = tsae + 1.5*tick
let stop = tfall + 0.2e-9
let v10 = 0.1*vd
let v90 = 0.9*vd
set edge_at = "$&tedge"
set fall_at = "$&tfall"
set stop_at = "$&stop"
set low = "$&v10"
set high = "$&v90"
let undecided = 0
let wrong = 0
let decide = 0
let past_low = 1
let past_high = -1
let sign = 1
if full < 0.5
  let sign = -3
end
let attempt = 0
let slope = trip_slope[0,15]
while sign > -2
  set rising = "$&sign"
  if attempt = 0
    let qinit = vd*(1 - sign)/2
    alterparam refsel = 0
    alterparam sense = 2
    alterparam qinit = $&qinit
    reset
  end
  let place = trip_level[0,15] + sign*budget/slope
  let c = 0
  while c < 16
    let x = place[c]
    alter @vwbla{$&c}[dc] = $&x
    let c = c + 1
  end
  save v(sae) v(vref) v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(rbl4) v(rbl5) v(rbl6) v(rbl7) v(rbl8) v(rbl9) v(rbl10) v(rbl11) v(rbl12) v(rbl13) v(rbl14) v(rbl15)
  + v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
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
  meas tran ts when v(sae)=$half rise=1
  meas tran vr find v(vref) at=$&ts
  let seen = vector(16)*0
  let split = vector(16)*0
  let settle = vector(16)*0
  let c = 0
  while c < 16
    meas tran rbc find v(rbl{$&c}) at=$&ts
    meas tran oa find v(xsense.xsa{$&c}.outa) at=$edge_at
    meas tran ob find v(xsense.xsa{$&c}.outb) at=$edge_at
    let seen[c] = rbc - vr
    let split[c] = ob - oa
    let tq = $fall_at
    if $rising > 0
      meas tran tq when v(q{$&c})=$high rise=1 from=$&ts
    else
      meas tran tq when v(q{$&c})=$low fall=1 from=$&ts
    end
    let settle[c] = tq - ts
    let c = c + 1
  end
  setplot $keep
  let seen = {$run}.seen
  let split = {$run}.split
  let settle = {$run}.settle
  destroy $run

  * The first read of each sign corrects every latch's slope from its trip point to the level
  * read; the second is judged.
  if attempt = 0
    let slope = (seen - trip[0,15])/(place - trip_level[0,15])
    let attempt = 1
    continue
  end
  let attempt = 0
  let slope = trip_slope[0,15]
  let past = sign*(seen - trip[0,15])
  if vecmin(past) < past_low
    let past_low = vecmin(past)
  end
  if vecmax(past) > past_high
    let past_high = vecmax(past)
  end
  if vecmax(settle) > decide
    let decide = vecmax(settle)
  end
  let c = 0
  while c < 16
    if abs(split[c]) < vh
      let undecided = undecided + 1
    else
      if split[c]*sign < 0
        let wrong = wrong + 1
      end
    end
    let c = c + 1
  end
  let sign = sign - 2
end

* FIGURES
* A kick that is not a number stops the run with no figure. The margin of each latch is B less
* its trip point; the weakest latch is judged in the worst of the four patterns, searched in full
* or bounded by a read. The spread and the decision check come from full runs.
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
let k = 0
while k < checks
  if budget - abs(check_trip[k]) < worst_margin
    let worst_margin = budget - abs(check_trip[k])
    let worst_pattern = check_id[k]
  end
  let k = k + 1
end
let trip_fast = trip[0,15]
let trip_ret = trip[16,31]
echo trip fast $&trip_fast
echo trip retention $&trip_ret
echo weakest latch $&weak mode $&weak_mode, trip in patterns 1 to 3: $&pattern_trip
let margin_mv = 1000*worst_margin
let trip_spread_mv = 1000*spread
let kick_diff_mv = 1000*vecmax(abs(kick))
let offset_fast_mv = 1000*mean(trip_fast)
let offset_ret_mv = 1000*mean(trip_ret)
let offset_sigma_mv = 1000*sqrt((mean((trip_fast - mean(trip_fast))^2) + mean((trip_ret - mean(trip_ret))^2))/2)
let decide_ns = 1e9*decide
let decide_margin_ns = 1e9*(1.5*tick - decide)
let past_low_mv = 1000*past_low
let past_high_mv = 1000*past_high
print margin_mv worst_pattern kick_diff_mv searched
print offset_fast_mv offset_ret_mv offset_sigma_mv
if full > 0.5
  print trip_spread_mv undecided wrong decide_ns decide_margin_ns past_low_mv past_high_mv
end
.endc
.end
