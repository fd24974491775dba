latch_reads: sense row on real read cells through 33 back-to-back reads in fast mode

.option reltol=1e-3
.include benches/lines.inc
.include build/spice/sa_latch_array.spice
.include benches/sense_slice.inc
.include benches/sense_cosim.inc
.model sense_program d_cosim delay=1p simulation="ivlng" sim_args=["$ROOT/build/sim/sense_latch_reads.vvp"]

VDD VDD 0 {vdd}
VSS VSS 0 0

* Row A's write word line is held low and its bit lines at the park.
Vwwla WWLA 0 0
Vwbla0 WBLA0 0 {vdd}
Vwbla1 WBLA1 0 {vdd}
Vwbla2 WBLA2 0 {vdd}
Vwbla3 WBLA3 0 {vdd}
Vwbla4 WBLA4 0 {vdd}
Vwbla5 WBLA5 0 {vdd}
Vwbla6 WBLA6 0 {vdd}
Vwbla7 WBLA7 0 {vdd}
Vwbla8 WBLA8 0 {vdd}
Vwbla9 WBLA9 0 {vdd}
Vwbla10 WBLA10 0 {vdd}
Vwbla11 WBLA11 0 {vdd}
Vwbla12 WBLA12 0 {vdd}
Vwbla13 WBLA13 0 {vdd}
Vwbla14 WBLA14 0 {vdd}
Vwbla15 WBLA15 0 {vdd}

* STORED WORDS
* Row A (row 0) holds 0000, a high SN in every cell, and row B (row 1) holds FFFF. X of each read
* cell starts at VDD.
.param bghigh={vdd-0.2}
.ic v(xcol0.xa.sn)={vdd-0.1} v(xcol1.xa.sn)={vdd-0.1} v(xcol2.xa.sn)={vdd-0.1} v(xcol3.xa.sn)={vdd-0.1}
.ic v(xcol4.xa.sn)={vdd-0.1} v(xcol5.xa.sn)={vdd-0.1} v(xcol6.xa.sn)={vdd-0.1} v(xcol7.xa.sn)={vdd-0.1}
.ic v(xcol8.xa.sn)={vdd-0.1} v(xcol9.xa.sn)={vdd-0.1} v(xcol10.xa.sn)={vdd-0.1} v(xcol11.xa.sn)={vdd-0.1}
.ic v(xcol12.xa.sn)={vdd-0.1} v(xcol13.xa.sn)={vdd-0.1} v(xcol14.xa.sn)={vdd-0.1} v(xcol15.xa.sn)={vdd-0.1}
.ic v(xcol0.xb.sn)=0 v(xcol1.xb.sn)=0 v(xcol2.xb.sn)=0 v(xcol3.xb.sn)=0
.ic v(xcol4.xb.sn)=0 v(xcol5.xb.sn)=0 v(xcol6.xb.sn)=0 v(xcol7.xb.sn)=0
.ic v(xcol8.xb.sn)=0 v(xcol9.xb.sn)=0 v(xcol10.xb.sn)=0 v(xcol11.xb.sn)=0
.ic v(xcol12.xb.sn)=0 v(xcol13.xb.sn)=0 v(xcol14.xb.sn)=0 v(xcol15.xb.sn)=0
.ic v(xcol0.xa.x)={vdd} v(xcol1.xa.x)={vdd} v(xcol2.xa.x)={vdd} v(xcol3.xa.x)={vdd}
.ic v(xcol4.xa.x)={vdd} v(xcol5.xa.x)={vdd} v(xcol6.xa.x)={vdd} v(xcol7.xa.x)={vdd}
.ic v(xcol8.xa.x)={vdd} v(xcol9.xa.x)={vdd} v(xcol10.xa.x)={vdd} v(xcol11.xa.x)={vdd}
.ic v(xcol12.xa.x)={vdd} v(xcol13.xa.x)={vdd} v(xcol14.xa.x)={vdd} v(xcol15.xa.x)={vdd}
.ic v(xcol0.xb.x)={vdd} v(xcol1.xb.x)={vdd} v(xcol2.xb.x)={vdd} v(xcol3.xb.x)={vdd}
.ic v(xcol4.xb.x)={vdd} v(xcol5.xb.x)={vdd} v(xcol6.xb.x)={vdd} v(xcol7.xb.x)={vdd}
.ic v(xcol8.xb.x)={vdd} v(xcol9.xb.x)={vdd} v(xcol10.xb.x)={vdd} v(xcol11.xb.x)={vdd}
.ic v(xcol12.xb.x)={vdd} v(xcol13.xb.x)={vdd} v(xcol14.xb.x)={vdd} v(xcol15.xb.x)={vdd}
.ic v(xcol0.xrest.sn)={bghigh} v(xcol1.xrest.sn)=0 v(xcol2.xrest.sn)={bghigh} v(xcol3.xrest.sn)=0
.ic v(xcol4.xrest.sn)={bghigh} v(xcol5.xrest.sn)=0 v(xcol6.xrest.sn)={bghigh} v(xcol7.xrest.sn)=0
.ic v(xcol8.xrest.sn)={bghigh} v(xcol9.xrest.sn)=0 v(xcol10.xrest.sn)={bghigh} v(xcol11.xrest.sn)=0
.ic v(xcol12.xrest.sn)={bghigh} v(xcol13.xrest.sn)=0 v(xcol14.xrest.sn)={bghigh} v(xcol15.xrest.sn)=0

* 33 reads from 35 ns, the last write's t0 at 200 ns checks the last one
.param tstop=206n
.save v(sae) v(vref) v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(rbl4) v(rbl5) v(rbl6) v(rbl7) v(rbl8) v(rbl9) v(rbl10) v(rbl11) v(rbl12) v(rbl13) v(rbl14) v(rbl15)
+ v(xsense.xsa0.vrefc) v(xsense.xsa1.vrefc) v(xsense.xsa2.vrefc) v(xsense.xsa3.vrefc) v(xsense.xsa4.vrefc) v(xsense.xsa5.vrefc) v(xsense.xsa6.vrefc) v(xsense.xsa7.vrefc) v(xsense.xsa8.vrefc) v(xsense.xsa9.vrefc) v(xsense.xsa10.vrefc) v(xsense.xsa11.vrefc) v(xsense.xsa12.vrefc) v(xsense.xsa13.vrefc) v(xsense.xsa14.vrefc) v(xsense.xsa15.vrefc)
+ v(e0) v(e1) v(e2) v(e3) v(e4) v(e5) v(e6) v(e7) v(e8) v(e9) v(e10) v(e11) v(e12) v(e13) v(e14) v(e15) v(done)

.control
tran 0.1n 206n
let vd = @vdd[dc]

* CHECKER
* The driver's count of wrong and unchecked bits arrives as 16 flags of 0 or 1 V; a run that did
* not reach the end counts every bit.
let errors = 0
let weight = 1
let c = 0
while c < 16
  meas tran flag find v(e{$&c}) at=206n
  let errors = errors + weight*flag
  let weight = 2*weight
  let c = c + 1
end
meas tran done_v find v(done) at=206n
let errors = errors + 65536*(1 - done_v)
print errors
let vh = vd/2
let v10 = vd/10
set half = "$&vh"
set start = "$&v10"

* REFERENCE AT EACH SENSE
* VREFC of every latch as SAE starts to rise (10% of VDD) in each read, before the latches'
* clock inverters switch and kick it. The first read comes after four writes, through which
* every latch sampled VREF. Read 17 is the first of FFFF after 0000 and read 33 the first of 0000
* after FFFF, so their references against reads 18 and 16, whose previous word was the same as
* their own, give the previous read's residue.
let level = vector(33*16)*0
let k = 0
while k < 33
  let rise = k + 1
  meas tran ts when v(sae)=$start rise=$&rise
  let c = 0
  while c < 16
    meas tran vc find v(xsense.xsa{$&c}.vrefc) at=$&ts
    let level[16*k + c] = vc
    let c = c + 1
  end
  let k = k + 1
end
meas tran t_first when v(sae)=$half rise=1

* LOWEST NODE
* The lowest RBL or VREFC from the first SAE on.
let lowest = 1
let c = 0
while c < 16
  meas tran rbl_low min v(rbl{$&c}) from=$&t_first
  meas tran ref_low min v(xsense.xsa{$&c}.vrefc) from=$&t_first
  if rbl_low < lowest
    let lowest = rbl_low
  end
  if ref_low < lowest
    let lowest = ref_low
  end
  let c = c + 1
end

* FIGURES
* drift is the worst move of a latch's reference through a run of reads of one word from its
* level at the first of them, residue the worst difference that the previous word makes, and
* data_step the difference between the first read of FFFF and the last of 0000, which RBL's rise
* through the read itself sets and the trip points include. A level or node minimum that is not a
* number stops the run with no figure.
if length(level) < 528
  echo Error: the references of 33 reads were not all found
  quit 1
end
if vecmax(abs(level)) + abs(lowest) > 10
  echo Error: no reference level or node minimum
  quit 1
end
let drift = 0
let residue = 0
let c = 0
while c < 16
  let k = 1
  while k < 32
    let first = 0
    if k >= 16
      let first = 16
    end
    if abs(level[16*k + c] - level[16*first + c]) > drift
      let drift = abs(level[16*k + c] - level[16*first + c])
    end
    let k = k + 1
  end
  if abs(level[16*16 + c] - level[16*17 + c]) > residue
    let residue = abs(level[16*16 + c] - level[16*17 + c])
  end
  if abs(level[16*32 + c] - level[16*15 + c]) > residue
    let residue = abs(level[16*32 + c] - level[16*15 + c])
  end
  let c = c + 1
end
let drift_mv = 1000*drift
let residue_mv = 1000*residue
let node_min_mv = 1000*lowest
let vref_settled_mv = 1000*mean(level[0,15])
let data_step_mv = 1000*vecmax(abs(level[256,271] - level[240,255]))
print drift_mv residue_mv node_min_mv vref_settled_mv data_step_mv
.endc
.end
