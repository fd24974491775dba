column: 16 read columns and latches on the shared reference, trip point of each latch in both modes, mismatch

* The operating point with preset storage nodes fails its direct Newton attempt, so go straight
* to gmin stepping. Each read keeps its steps under 50 ps: with longer ones the time step now and
* then collapsed inside the RWL buffer while the latches decided.
.option reltol=1e-3 noopiter noinit

* TIMING
* One read an analysis: RWL_N falls at tread and SAE rises sense ticks later. RBL starts at VSS,
* PRE already low, so the deck needs no PRE driver.
* refsel 0 is fast mode (sense 2 ticks after t1, so t3), 1 retention (t6).
.param tick=1.25n edge=50p tread=0.2n sense=2 refsel=0

* STORED LEVELS
* sn0 to sn15 are the read cells. The rest of each column holds a low SN on odd columns and a
* high SN on even ones, so both leakage cases are read.
.param sn0=0.5 sn1=0.5 sn2=0.5 sn3=0.5 sn4=0.5 sn5=0.5 sn6=0.5 sn7=0.5 sn8=0.5 sn9=0.5 sn10=0.5 sn11=0.5 sn12=0.5 sn13=0.5 sn14=0.5 sn15=0.5
.param bghigh={vdd-0.2}

* SUPPLIES
VDD VDD 0 {vdd}
VSS VSS 0 0

* SEQUENCER OUTPUTS
* Each comes through a kit buffer, SAE through the macro's sg13g2_buf_8. A resistor in front of
* a buffer leaves a node so small that the time step collapses on it.
Vrwl rwl_s 0 pwl(0 0 {tread} 0 {tread+edge} {vdd})
Xbrwl RWL_EN rwl_s VDD VSS sg13g2_buf_1
Xrwl RWL_EN RWL_N VDD VSS rwl_drv
Vsae sae_s 0 pwl(0 0 {tread+sense*tick} 0 {tread+sense*tick+edge} {vdd})
Xbsae SAE sae_s VDD VSS sg13g2_buf_8
Vrefsel refsel_s 0 {refsel*vdd}
Xbrefsel REFSEL refsel_s VDD VSS sg13g2_buf_1
Vref_en ref_en_s 0 {vdd}
Xbref_en REF_EN ref_en_s VDD VSS sg13g2_buf_1

* COLUMNS
* The read cell of each column is its own instance, the other 15 one instance of m=15, with the
* wire capacitance of the drawn array's extraction: 10.5 fF on RBL and 10.1 fF on RWL_N.
Xcrwl RWL_N VSS cparasitic c=10.1f
Xread0 VSS VDD RWL_N RBL0 VDD VSS gc3t
Xread1 VSS VDD RWL_N RBL1 VDD VSS gc3t
Xread2 VSS VDD RWL_N RBL2 VDD VSS gc3t
Xread3 VSS VDD RWL_N RBL3 VDD VSS gc3t
Xread4 VSS VDD RWL_N RBL4 VDD VSS gc3t
Xread5 VSS VDD RWL_N RBL5 VDD VSS gc3t
Xread6 VSS VDD RWL_N RBL6 VDD VSS gc3t
Xread7 VSS VDD RWL_N RBL7 VDD VSS gc3t
Xread8 VSS VDD RWL_N RBL8 VDD VSS gc3t
Xread9 VSS VDD RWL_N RBL9 VDD VSS gc3t
Xread10 VSS VDD RWL_N RBL10 VDD VSS gc3t
Xread11 VSS VDD RWL_N RBL11 VDD VSS gc3t
Xread12 VSS VDD RWL_N RBL12 VDD VSS gc3t
Xread13 VSS VDD RWL_N RBL13 VDD VSS gc3t
Xread14 VSS VDD RWL_N RBL14 VDD VSS gc3t
Xread15 VSS VDD RWL_N RBL15 VDD VSS gc3t
Xrest0 VSS VDD VDD RBL0 VDD VSS gc3t m=15
Xrest1 VSS VDD VDD RBL1 VDD VSS gc3t m=15
Xrest2 VSS VDD VDD RBL2 VDD VSS gc3t m=15
Xrest3 VSS VDD VDD RBL3 VDD VSS gc3t m=15
Xrest4 VSS VDD VDD RBL4 VDD VSS gc3t m=15
Xrest5 VSS VDD VDD RBL5 VDD VSS gc3t m=15
Xrest6 VSS VDD VDD RBL6 VDD VSS gc3t m=15
Xrest7 VSS VDD VDD RBL7 VDD VSS gc3t m=15
Xrest8 VSS VDD VDD RBL8 VDD VSS gc3t m=15
Xrest9 VSS VDD VDD RBL9 VDD VSS gc3t m=15
Xrest10 VSS VDD VDD RBL10 VDD VSS gc3t m=15
Xrest11 VSS VDD VDD RBL11 VDD VSS gc3t m=15
Xrest12 VSS VDD VDD RBL12 VDD VSS gc3t m=15
Xrest13 VSS VDD VDD RBL13 VDD VSS gc3t m=15
Xrest14 VSS VDD VDD RBL14 VDD VSS gc3t m=15
Xrest15 VSS VDD VDD RBL15 VDD VSS gc3t m=15
Xpre0 VSS RBL0 VSS rbl_pre
Xpre1 VSS RBL1 VSS rbl_pre
Xpre2 VSS RBL2 VSS rbl_pre
Xpre3 VSS RBL3 VSS rbl_pre
Xpre4 VSS RBL4 VSS rbl_pre
Xpre5 VSS RBL5 VSS rbl_pre
Xpre6 VSS RBL6 VSS rbl_pre
Xpre7 VSS RBL7 VSS rbl_pre
Xpre8 VSS RBL8 VSS rbl_pre
Xpre9 VSS RBL9 VSS rbl_pre
Xpre10 VSS RBL10 VSS rbl_pre
Xpre11 VSS RBL11 VSS rbl_pre
Xpre12 VSS RBL12 VSS rbl_pre
Xpre13 VSS RBL13 VSS rbl_pre
Xpre14 VSS RBL14 VSS rbl_pre
Xpre15 VSS RBL15 VSS rbl_pre
Xcrbl0 RBL0 VSS cparasitic c=10.5f
Xcrbl1 RBL1 VSS cparasitic c=10.5f
Xcrbl2 RBL2 VSS cparasitic c=10.5f
Xcrbl3 RBL3 VSS cparasitic c=10.5f
Xcrbl4 RBL4 VSS cparasitic c=10.5f
Xcrbl5 RBL5 VSS cparasitic c=10.5f
Xcrbl6 RBL6 VSS cparasitic c=10.5f
Xcrbl7 RBL7 VSS cparasitic c=10.5f
Xcrbl8 RBL8 VSS cparasitic c=10.5f
Xcrbl9 RBL9 VSS cparasitic c=10.5f
Xcrbl10 RBL10 VSS cparasitic c=10.5f
Xcrbl11 RBL11 VSS cparasitic c=10.5f
Xcrbl12 RBL12 VSS cparasitic c=10.5f
Xcrbl13 RBL13 VSS cparasitic c=10.5f
Xcrbl14 RBL14 VSS cparasitic c=10.5f
Xcrbl15 RBL15 VSS cparasitic c=10.5f

* SENSE
Xref REFSEL REF_EN VREF VDD VSS ref_ladder
Xcvref VREF VSS cparasitic c=12f
Xsa0 SAE RBL0 VREF Q0 VDD VSS sa_latch
Xsa1 SAE RBL1 VREF Q1 VDD VSS sa_latch
Xsa2 SAE RBL2 VREF Q2 VDD VSS sa_latch
Xsa3 SAE RBL3 VREF Q3 VDD VSS sa_latch
Xsa4 SAE RBL4 VREF Q4 VDD VSS sa_latch
Xsa5 SAE RBL5 VREF Q5 VDD VSS sa_latch
Xsa6 SAE RBL6 VREF Q6 VDD VSS sa_latch
Xsa7 SAE RBL7 VREF Q7 VDD VSS sa_latch
Xsa8 SAE RBL8 VREF Q8 VDD VSS sa_latch
Xsa9 SAE RBL9 VREF Q9 VDD VSS sa_latch
Xsa10 SAE RBL10 VREF Q10 VDD VSS sa_latch
Xsa11 SAE RBL11 VREF Q11 VDD VSS sa_latch
Xsa12 SAE RBL12 VREF Q12 VDD VSS sa_latch
Xsa13 SAE RBL13 VREF Q13 VDD VSS sa_latch
Xsa14 SAE RBL14 VREF Q14 VDD VSS sa_latch
Xsa15 SAE RBL15 VREF Q15 VDD VSS sa_latch
Xq0 q0_load Q0 VDD VSS sg13g2_buf_1
Xq1 q1_load Q1 VDD VSS sg13g2_buf_1
Xq2 q2_load Q2 VDD VSS sg13g2_buf_1
Xq3 q3_load Q3 VDD VSS sg13g2_buf_1
Xq4 q4_load Q4 VDD VSS sg13g2_buf_1
Xq5 q5_load Q5 VDD VSS sg13g2_buf_1
Xq6 q6_load Q6 VDD VSS sg13g2_buf_1
Xq7 q7_load Q7 VDD VSS sg13g2_buf_1
Xq8 q8_load Q8 VDD VSS sg13g2_buf_1
Xq9 q9_load Q9 VDD VSS sg13g2_buf_1
Xq10 q10_load Q10 VDD VSS sg13g2_buf_1
Xq11 q11_load Q11 VDD VSS sg13g2_buf_1
Xq12 q12_load Q12 VDD VSS sg13g2_buf_1
Xq13 q13_load Q13 VDD VSS sg13g2_buf_1
Xq14 q14_load Q14 VDD VSS sg13g2_buf_1
Xq15 q15_load Q15 VDD VSS sg13g2_buf_1

* PRESET STORAGE NODES
* X of each read cell starts at VDD, as a cell that last held a low SN leaves it.
.ic v(RBL0)=0 v(RBL1)=0 v(RBL2)=0 v(RBL3)=0 v(RBL4)=0 v(RBL5)=0 v(RBL6)=0 v(RBL7)=0
.ic v(RBL8)=0 v(RBL9)=0 v(RBL10)=0 v(RBL11)=0 v(RBL12)=0 v(RBL13)=0 v(RBL14)=0 v(RBL15)=0
.ic v(xread0.sn)={sn0} v(xread0.x)={vdd} v(xread1.sn)={sn1} v(xread1.x)={vdd} v(xread2.sn)={sn2} v(xread2.x)={vdd} v(xread3.sn)={sn3} v(xread3.x)={vdd}
.ic v(xread4.sn)={sn4} v(xread4.x)={vdd} v(xread5.sn)={sn5} v(xread5.x)={vdd} v(xread6.sn)={sn6} v(xread6.x)={vdd} v(xread7.sn)={sn7} v(xread7.x)={vdd}
.ic v(xread8.sn)={sn8} v(xread8.x)={vdd} v(xread9.sn)={sn9} v(xread9.x)={vdd} v(xread10.sn)={sn10} v(xread10.x)={vdd} v(xread11.sn)={sn11} v(xread11.x)={vdd}
.ic v(xread12.sn)={sn12} v(xread12.x)={vdd} v(xread13.sn)={sn13} v(xread13.x)={vdd} v(xread14.sn)={sn14} v(xread14.x)={vdd} v(xread15.sn)={sn15} v(xread15.x)={vdd}
.ic v(xrest0.sn)={bghigh} v(xrest1.sn)={0} v(xrest2.sn)={bghigh} v(xrest3.sn)={0} v(xrest4.sn)={bghigh} v(xrest5.sn)={0} v(xrest6.sn)={bghigh} v(xrest7.sn)={0}
.ic v(xrest8.sn)={bghigh} v(xrest9.sn)={0} v(xrest10.sn)={bghigh} v(xrest11.sn)={0} v(xrest12.sn)={bghigh} v(xrest13.sn)={0} v(xrest14.sn)={bghigh} v(xrest15.sn)={0}

.control
setplot new
set keep = $curplot
let vd = @vdd[dc]
let vh = vd/2
set half = "$&vh"
let tick = 1.25e-9
let budget = 0.03
let tolerance = 2e-3
let rounds = 12

* TRIP SEARCH
* A latch's trip point is the RBL - VREF at SAE where its decision turns, kick and the read's
* own RBL slope included. All 16 read cells move at once. Until a column has read both ways, its
* next SN is extrapolated to 10 mV past zero on the unseen side, and then it is bisected between
* the closest reads of each way. A read cell sits at its failure level when RBL - VREF is B, so
* each latch's margin is B less its trip point.
let lo = vector(32)*0 - 1
let hi = vector(32)*0 + 1
let kick = vector(32)*0
let level = vector(32)*0
let mode = 0
while mode < 2
  let sense = 2 + 3*mode
  alterparam refsel = $&mode
  alterparam sense = $&sense
  let tsae = 0.2e-9 + sense*tick
  let tend = tsae + tick - 0.1e-9
  let stop = tend + 0.05e-9
  set end_at = "$&tend"
  set stop_at = "$&stop"
  let sn = vector(16)*0 + vd - 0.72 + 0.02*mode
  let sn_lo = vector(16)*0
  let sn_hi = vector(16)*0
  let d_lo = vector(16)*0 - 1
  let d_hi = vector(16)*0 + 1
  let sn_prev = vector(16)*0
  let d_prev = vector(16)*0
  let round = 0
  let open = 16
  while open > 0
    if round >= rounds
      echo Error: trip search left $&open latches open after $&rounds reads in mode $&mode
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
    + v(xsa0.outa) v(xsa0.outb) v(xsa1.outa) v(xsa1.outb) v(xsa2.outa) v(xsa2.outb) v(xsa3.outa) v(xsa3.outb)
    + v(xsa4.outa) v(xsa4.outb) v(xsa5.outa) v(xsa5.outb) v(xsa6.outa) v(xsa6.outb) v(xsa7.outa) v(xsa7.outb)
    + v(xsa8.outa) v(xsa8.outb) v(xsa9.outa) v(xsa9.outb) v(xsa10.outa) v(xsa10.outb) v(xsa11.outa) v(xsa11.outb)
    + v(xsa12.outa) v(xsa12.outb) v(xsa13.outa) v(xsa13.outb) v(xsa14.outa) v(xsa14.outb) v(xsa15.outa) v(xsa15.outb)
    tran 50p $stop_at
    set run = $curplot
    let reached = time[length(time) - 1]
    if reached < $stop_at - 1e-12
      echo Error: the read ended early at $&reached
      quit 1
    end

    * RBL - VREF at SAE, the decision, and the kick at the decision
    * The kick is each line's move from SAE to the outputs' half swing, less RBL's own slope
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
      meas tran oa find v(xsa{$&c}.outa) at=$end_at
      meas tran ob find v(xsa{$&c}.outb) at=$end_at
      let outsum = v(xsa{$&c}.outa) + v(xsa{$&c}.outb)
      let tdec = ts + 0.5e-9
      meas tran tdec when outsum=$half rise=1 from=$&ts
      meas tran rba find v(rbl{$&c}) at=$&tdec
      meas tran vra find v(vref) at=$&tdec
      let d[c] = rbc - vr
      let kk[c] = (rba - rbc - (rbc - rbb)*(tdec - ts)/0.25e-9) - (vra - vr)
      if ob > oa
        let up[c] = 1
      end
      let c = c + 1
    end
    setplot $keep
    let vr = {$run}.vr
    let d = {$run}.d
    let up = {$run}.up
    let kk = {$run}.kk
    destroy $run

    * brackets and the next levels
    let open = 0
    let c = 0
    while c < 16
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
      let kick[16*mode + c] = kk[c]
      let slope = -3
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
          let aim = d_hi[c] - 0.02
          if aim > -0.01
            let aim = -0.01
          end
          let next = sn[c] + (aim - d[c])/slope
        end
      else
        let aim = d_lo[c] + 0.02
        if aim < 0.01
          let aim = 0.01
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
      let sn_prev[c] = sn[c]
      let d_prev[c] = d[c]
      let sn[c] = next
      let lo[16*mode + c] = d_lo[c]
      let hi[16*mode + c] = d_hi[c]
      let level[16*mode + c] = (sn_lo[c] + sn_hi[c])/2
      let c = c + 1
    end
    let round = round + 1
  end
  echo mode $&mode closed after $&round reads
  let mode = mode + 1
end
let sn_fast = level[0,15]
let sn_ret = level[16,31]
let sn_fast_mv = 1000*mean(sn_fast)
let sn_ret_mv = 1000*mean(sn_ret)
print sn_fast_mv sn_ret_mv

* MARGIN
* lo and hi bracket each trip point, fast mode first; a bracket wider than the tolerance, an
* inverted one or a kick that is not a number stops the run with no figure.
let i = 0
while i < 32
  let width = hi[i] - lo[i]
  let fine = 0
  if width >= 0
    if width <= tolerance
      if abs(kick[i]) < 1
        let fine = 1
      end
    end
  end
  if fine < 0.5
    echo Error: latch $&i has no trip point or kick
    quit 1
  end
  let i = i + 1
end
let offset = (lo + hi)/2
let margin = budget - abs(offset)
let worst = margin[0]
let worst_at = 0
let i = 1
while i < 32
  if margin[i] < worst
    let worst = margin[i]
    let worst_at = i
  end
  let i = i + 1
end
let offset_fast = offset[0,15]
let offset_ret = offset[16,31]
echo offset fast $&offset_fast
echo offset retention $&offset_ret
let margin_mv = 1000*worst
let worst_mode = floor(worst_at/16)
let worst_latch = worst_at - 16*worst_mode
let kick_diff_mv = 1000*vecmax(abs(kick))
let offset_fast_mv = 1000*mean(offset_fast)
let offset_ret_mv = 1000*mean(offset_ret)
let offset_sigma_mv = 1000*sqrt((mean((offset_fast - mean(offset_fast))^2) + mean((offset_ret - mean(offset_ret))^2))/2)
print margin_mv worst_mode worst_latch kick_diff_mv
print offset_fast_mv offset_ret_mv offset_sigma_mv
.endc
.end
