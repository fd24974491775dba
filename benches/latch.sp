latch: 16 sense latches on the shared reference, offset by bisection, decision time and VREF after a MODE change

.option reltol=1e-3 noinit

* STIMULUS
* RBL of latch c sits at vbase + dc. SAE fires at tsae and every period after it, high for 1.5
* ticks as the sequencer stretches it. REFSEL goes
* from sel0 to sel1 at tchange, and qinit presets every Q.
.param tick=1.25n edge=50p rbit=1meg
.param tsae=1n period=1u tchange=1u sel0=0 sel1=0 qinit=0 vbase=0.3
.param d0=0 d1=0 d2=0 d3=0 d4=0 d5=0 d6=0 d7=0 d8=0 d9=0 d10=0 d11=0 d12=0 d13=0 d14=0 d15=0

* SUPPLIES
VDD VDD 0 {vdd}
VSS VSS 0 0

* SEQUENCER OUTPUTS
* Each comes through a kit buffer, SAE through the macro's sg13g2_buf_8. A resistor in front of
* a buffer leaves a node so small that the time step collapses on it.
Vsae sae_s 0 pulse(0 {vdd} {tsae} {edge} {edge} {1.5*tick-edge} {period})
Xbsae SAE sae_s VDD VSS sg13g2_buf_8
Vrefsel refsel_s 0 pwl(0 {sel0*vdd} {tchange} {sel0*vdd} {tchange+edge} {sel1*vdd})
Xbrefsel REFSEL refsel_s VDD VSS sg13g2_buf_1
Vref_en ref_en_s 0 {vdd}
Xbref_en REF_EN ref_en_s VDD VSS sg13g2_buf_1

* REFERENCE
* The global VREF wire as in the macro: 60 um at 0.2 fF/um.
Xref REFSEL REF_EN VREF VDD VSS ref_ladder
Xcvref VREF VSS cparasitic c=12f

* BIT LINES
* The source stands for the read cell, whose saturated devices leave RBL nearly floating while
* the latch decides. Each line carries its column: 16 unselected cells, the pre-discharge device
* and the 10.5 fF of wire of the drawn array's extraction.
Vrbl0 rbl0_s 0 {vbase+d0}
Vrbl1 rbl1_s 0 {vbase+d1}
Vrbl2 rbl2_s 0 {vbase+d2}
Vrbl3 rbl3_s 0 {vbase+d3}
Vrbl4 rbl4_s 0 {vbase+d4}
Vrbl5 rbl5_s 0 {vbase+d5}
Vrbl6 rbl6_s 0 {vbase+d6}
Vrbl7 rbl7_s 0 {vbase+d7}
Vrbl8 rbl8_s 0 {vbase+d8}
Vrbl9 rbl9_s 0 {vbase+d9}
Vrbl10 rbl10_s 0 {vbase+d10}
Vrbl11 rbl11_s 0 {vbase+d11}
Vrbl12 rbl12_s 0 {vbase+d12}
Vrbl13 rbl13_s 0 {vbase+d13}
Vrbl14 rbl14_s 0 {vbase+d14}
Vrbl15 rbl15_s 0 {vbase+d15}
Rrbl0 rbl0_s RBL0 {rbit}
Rrbl1 rbl1_s RBL1 {rbit}
Rrbl2 rbl2_s RBL2 {rbit}
Rrbl3 rbl3_s RBL3 {rbit}
Rrbl4 rbl4_s RBL4 {rbit}
Rrbl5 rbl5_s RBL5 {rbit}
Rrbl6 rbl6_s RBL6 {rbit}
Rrbl7 rbl7_s RBL7 {rbit}
Rrbl8 rbl8_s RBL8 {rbit}
Rrbl9 rbl9_s RBL9 {rbit}
Rrbl10 rbl10_s RBL10 {rbit}
Rrbl11 rbl11_s RBL11 {rbit}
Rrbl12 rbl12_s RBL12 {rbit}
Rrbl13 rbl13_s RBL13 {rbit}
Rrbl14 rbl14_s RBL14 {rbit}
Rrbl15 rbl15_s RBL15 {rbit}
Xcol0 VSS VDD VDD RBL0 VDD VSS gc3t m=16
Xcol1 VSS VDD VDD RBL1 VDD VSS gc3t m=16
Xcol2 VSS VDD VDD RBL2 VDD VSS gc3t m=16
Xcol3 VSS VDD VDD RBL3 VDD VSS gc3t m=16
Xcol4 VSS VDD VDD RBL4 VDD VSS gc3t m=16
Xcol5 VSS VDD VDD RBL5 VDD VSS gc3t m=16
Xcol6 VSS VDD VDD RBL6 VDD VSS gc3t m=16
Xcol7 VSS VDD VDD RBL7 VDD VSS gc3t m=16
Xcol8 VSS VDD VDD RBL8 VDD VSS gc3t m=16
Xcol9 VSS VDD VDD RBL9 VDD VSS gc3t m=16
Xcol10 VSS VDD VDD RBL10 VDD VSS gc3t m=16
Xcol11 VSS VDD VDD RBL11 VDD VSS gc3t m=16
Xcol12 VSS VDD VDD RBL12 VDD VSS gc3t m=16
Xcol13 VSS VDD VDD RBL13 VDD VSS gc3t m=16
Xcol14 VSS VDD VDD RBL14 VDD VSS gc3t m=16
Xcol15 VSS VDD VDD RBL15 VDD VSS gc3t m=16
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

* LATCHES
* Each Q is loaded by the gate that takes it in the macro benches.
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

.ic v(Q0)={qinit} v(Q1)={qinit} v(Q2)={qinit} v(Q3)={qinit} v(Q4)={qinit} v(Q5)={qinit} v(Q6)={qinit} v(Q7)={qinit}
.ic v(Q8)={qinit} v(Q9)={qinit} v(Q10)={qinit} v(Q11)={qinit} v(Q12)={qinit} v(Q13)={qinit} v(Q14)={qinit} v(Q15)={qinit}
.ic v(xsa0.qb)={vdd-qinit} v(xsa1.qb)={vdd-qinit} v(xsa2.qb)={vdd-qinit} v(xsa3.qb)={vdd-qinit}
.ic v(xsa4.qb)={vdd-qinit} v(xsa5.qb)={vdd-qinit} v(xsa6.qb)={vdd-qinit} v(xsa7.qb)={vdd-qinit}
.ic v(xsa8.qb)={vdd-qinit} v(xsa9.qb)={vdd-qinit} v(xsa10.qb)={vdd-qinit} v(xsa11.qb)={vdd-qinit}
.ic v(xsa12.qb)={vdd-qinit} v(xsa13.qb)={vdd-qinit} v(xsa14.qb)={vdd-qinit} v(xsa15.qb)={vdd-qinit}

.control
setplot new
set keep = $curplot
let vd = @vdd[dc]
let v10 = 0.1*vd
let v50 = 0.5*vd
let v90 = 0.9*vd
set low = "$&v10"
set half = "$&v50"
set high = "$&v90"
let budget = 0.03

* OFFSETS
* Each latch's trip point in RBL - VREF, bisected over -64 to +64 mV to 1 mV in both modes, 16
* latches at once. VREF is read from the operating point of each mode.
let offset = vector(32)*0
let vref_level = vector(2)*0
let mode = 0
while mode < 2
  alterparam sel0 = $&mode
  alterparam sel1 = $&mode
  reset
  op
  set run = $curplot
  setplot $keep
  let vr = {$run}.v(vref)
  destroy $run
  let vref_level[mode] = vr
  alterparam vbase = $&vr
  let lo = vector(16)*0 - 0.064
  let hi = vector(16)*0 + 0.064
  let lo_tried = vector(16)*0
  let hi_tried = vector(16)*0
  let step = 0
  while step < 7
    let mid = (lo + hi)/2
    let c = 0
    while c < 16
      let x = mid[c]
      alterparam d{$&c} = $&x
      let c = c + 1
    end
    reset
    save v(sae) v(vref) v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(rbl4) v(rbl5) v(rbl6) v(rbl7) v(rbl8) v(rbl9) v(rbl10) v(rbl11) v(rbl12) v(rbl13) v(rbl14) v(rbl15)
    + v(xsa0.outa) v(xsa0.outb) v(xsa1.outa) v(xsa1.outb) v(xsa2.outa) v(xsa2.outb) v(xsa3.outa) v(xsa3.outb)
    + v(xsa4.outa) v(xsa4.outb) v(xsa5.outa) v(xsa5.outb) v(xsa6.outa) v(xsa6.outb) v(xsa7.outa) v(xsa7.outb)
    + v(xsa8.outa) v(xsa8.outb) v(xsa9.outa) v(xsa9.outb) v(xsa10.outa) v(xsa10.outb) v(xsa11.outa) v(xsa11.outb)
    + v(xsa12.outa) v(xsa12.outb) v(xsa13.outa) v(xsa13.outb) v(xsa14.outa) v(xsa14.outb) v(xsa15.outa) v(xsa15.outb)
    tran 50p 2.3n
    set run = $curplot
    let reached = time[length(time) - 1]
    if reached < 2.3e-9 - 1e-12
      echo Error: the analysis ended early at $&reached
      quit 1
    end
    meas tran ts when v(sae)=$low rise=1
    let up = vector(16)*0
    let seen = vector(16)*0
    let c = 0
    while c < 16
      meas tran rbc find v(rbl{$&c}) at=$&ts
      meas tran vrc find v(vref) at=$&ts
      meas tran oa find v(xsa{$&c}.outa) at=2.2n
      meas tran ob find v(xsa{$&c}.outb) at=2.2n
      let seen[c] = rbc - vrc
      if ob > oa
        let up[c] = 1
      end
      let c = c + 1
    end
    setplot $keep
    let up = {$run}.up
    let seen = {$run}.seen
    destroy $run
    let hi = up*seen + (1 - up)*hi
    let lo = (1 - up)*seen + up*lo
    let hi_tried = hi_tried + up
    let lo_tried = lo_tried + 1 - up
    let step = step + 1
  end
  let c = 0
  while c < 16
    if hi_tried[c] = 0
      echo Error: latch $&c never decided high within 64 mV in mode $&mode
      quit 1
    end
    if lo_tried[c] = 0
      echo Error: latch $&c never decided low within 64 mV in mode $&mode
      quit 1
    end
    let offset[16*mode + c] = (lo[c] + hi[c])/2
    let c = c + 1
  end
  let mode = mode + 1
end

* DECISION TIME
* Every RBL sits the budget B from VREF, fast mode, against a Q preset to the other level. Q is
* settled when within 10% of its rail, and one that settles late counts as the whole run. A latch
* that reads wrong there has an offset past B, which the offset and margin rows judge, so it is
* counted and not timed.
alterparam sel0 = 0
alterparam sel1 = 0
let x = vref_level[0]
alterparam vbase = $&x
let decide = 0
let wrong = 0
let sign = 1
while sign > -2
  let dx = sign*budget
  let qx = (1 - sign)/2*vd
  let c = 0
  while c < 16
    alterparam d{$&c} = $&dx
    let c = c + 1
  end
  alterparam qinit = $&qx
  set qlevel = $high
  set qedge = rise
  if sign < 0
    set qlevel = $low
    set qedge = fall
  end
  set qold = "$&qx"
  reset
  save v(sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
  tran 50p 3.4n
  set run = $curplot
  let reached = time[length(time) - 1]
  if reached < 3.4e-9 - 1e-12
    echo Error: the analysis ended early at $&reached
    quit 1
  end
  meas tran tr when v(sae)=$half rise=1
  meas tran tf when v(sae)=$half fall=1
  let worst = 0
  let missed = 0
  let c = 0
  while c < 16
    meas tran qend find v(q{$&c}) at=$&tf
    if abs(qend - $qold) < $half
      let missed = missed + 1
    else
      let tq = tf
      meas tran tq when v(q{$&c})=$qlevel $qedge=1 from=$&tr
      if tq - tr > worst
        let worst = tq - tr
      end
    end
    let c = c + 1
  end
  let high = tf - tr
  setplot $keep
  let sae_high = {$run}.high
  let worst = {$run}.worst
  let wrong = wrong + {$run}.missed
  if worst > decide
    let decide = worst
  end
  destroy $run
  let sign = sign - 2
end

* MODE CHANGE
* SAE fires in every access. The first read allowed after a change into fast mode is the third
* access, into retention mode the second; its VREF is compared with VREF at the same point of
* the fourth access after it.
let settle = vector(2)*0
let into = 0
while into < 2
  let from_mode = 1 - into
  let access = 5e-9 + 5e-9*into
  let sense = 3.75e-9 + 3.75e-9*into
  let first = 2 - into
  let tc = 1e-9
  let ta = tc + sense
  alterparam sel0 = $&from_mode
  alterparam sel1 = $&into
  alterparam tchange = $&tc
  alterparam tsae = $&ta
  alterparam period = $&access
  let x = vref_level[into]
  alterparam vbase = $&x
  let c = 0
  while c < 16
    let dx = budget*(2*(c - 2*floor(c/2)) - 1)
    alterparam d{$&c} = $&dx
    let c = c + 1
  end
  let t_first = ta + first*access
  let t_late = ta + (first + 4)*access
  let stop = t_late + 0.1e-9
  set first_at = "$&t_first"
  set late_at = "$&t_late"
  reset
  save v(sae) v(vref)
  set stop_at = "$&stop"
  tran 50p $stop_at
  set run = $curplot
  let reached = time[length(time) - 1]
  if reached < $stop_at - 1e-12
    echo Error: the analysis ended early at $&reached
    quit 1
  end
  meas tran v_first find v(vref) at=$first_at
  meas tran v_late find v(vref) at=$late_at
  let miss = v_first - v_late
  setplot $keep
  let settle[into] = {$run}.miss
  destroy $run
  let into = into + 1
end

* FIGURES
* An offset outside the bisection's range, or a time or VREF level that is not a number, stops
* the run with no figure.
let i = 0
while i < 32
  let fine = 0
  if abs(offset[i]) < 0.064
    let fine = 1
  end
  if fine < 0.5
    echo Error: latch offset $&i is outside the search range
    quit 1
  end
  let i = i + 1
end
let fine = 0
if decide >= 0
  if sae_high > 0
    if abs(settle[0]) + abs(settle[1]) < 1
      let fine = 1
    end
  end
end
if fine < 0.5
  echo Error: no decision time or VREF level
  quit 1
end
let offset_fast = offset[0,15]
let offset_ret = offset[16,31]
echo offset fast $&offset_fast
echo offset retention $&offset_ret
let offset_fast_mv = 1000*mean(offset_fast)
let offset_ret_mv = 1000*mean(offset_ret)
let offset_sigma_mv = 1000*sqrt((mean((offset_fast - mean(offset_fast))^2) + mean((offset_ret - mean(offset_ret))^2))/2)
let offset_worst_mv = 1000*vecmax(abs(offset))
let decide_ns = 1e9*decide
let decide_margin_ns = 1e9*(sae_high - decide)
let vref_fast_mv = 1000*vref_level[0]
let vref_ret_mv = 1000*vref_level[1]
let settle_fast_mv = 1000*settle[0]
let settle_ret_mv = 1000*settle[1]
let vref_settle_mv = 1000*vecmax(abs(settle))
print offset_fast_mv offset_ret_mv offset_sigma_mv offset_worst_mv
print decide_ns decide_margin_ns wrong
print vref_fast_mv vref_ret_mv settle_fast_mv settle_ret_mv vref_settle_mv
.endc
.end
