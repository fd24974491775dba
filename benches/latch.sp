latch: sense row on real read cells, its references at the first read that the MODE rule allows after each change

.option reltol=1e-3
.include benches/lines.inc
.include build/spice/sa_latch_array.spice
.include benches/sense_slice.inc
.include benches/sense_cosim.inc
.model sense_program d_cosim delay=1p simulation="ivlng" sim_args=["$ROOT/build/sim/sense_latch_mode.vvp"]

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
* Row A (row 0) holds 0000 and row B (row 1) 5555. X of each read cell starts at VDD.
.param bghigh={vdd-0.2}
.ic v(xcol0.xa.sn)={vdd-0.1} v(xcol1.xa.sn)={vdd-0.1} v(xcol2.xa.sn)={vdd-0.1} v(xcol3.xa.sn)={vdd-0.1}
.ic v(xcol4.xa.sn)={vdd-0.1} v(xcol5.xa.sn)={vdd-0.1} v(xcol6.xa.sn)={vdd-0.1} v(xcol7.xa.sn)={vdd-0.1}
.ic v(xcol8.xa.sn)={vdd-0.1} v(xcol9.xa.sn)={vdd-0.1} v(xcol10.xa.sn)={vdd-0.1} v(xcol11.xa.sn)={vdd-0.1}
.ic v(xcol12.xa.sn)={vdd-0.1} v(xcol13.xa.sn)={vdd-0.1} v(xcol14.xa.sn)={vdd-0.1} v(xcol15.xa.sn)={vdd-0.1}
.ic v(xcol0.xb.sn)=0 v(xcol1.xb.sn)={vdd-0.1} v(xcol2.xb.sn)=0 v(xcol3.xb.sn)={vdd-0.1}
.ic v(xcol4.xb.sn)=0 v(xcol5.xb.sn)={vdd-0.1} v(xcol6.xb.sn)=0 v(xcol7.xb.sn)={vdd-0.1}
.ic v(xcol8.xb.sn)=0 v(xcol9.xb.sn)={vdd-0.1} v(xcol10.xb.sn)=0 v(xcol11.xb.sn)={vdd-0.1}
.ic v(xcol12.xb.sn)=0 v(xcol13.xb.sn)={vdd-0.1} v(xcol14.xb.sn)=0 v(xcol15.xb.sn)={vdd-0.1}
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

* four writes from 5 ns, 28 reads from 45 ns, the last write's t0 at 255 ns checks the last one
.param tstop=261n
.save v(sae) v(vref) v(xsense.xsa0.vrefc) v(xsense.xsa1.vrefc) v(xsense.xsa2.vrefc) v(xsense.xsa3.vrefc) v(xsense.xsa4.vrefc) v(xsense.xsa5.vrefc) v(xsense.xsa6.vrefc) v(xsense.xsa7.vrefc) v(xsense.xsa8.vrefc) v(xsense.xsa9.vrefc) v(xsense.xsa10.vrefc) v(xsense.xsa11.vrefc) v(xsense.xsa12.vrefc) v(xsense.xsa13.vrefc) v(xsense.xsa14.vrefc) v(xsense.xsa15.vrefc)
+ v(e0) v(e1) v(e2) v(e3) v(e4) v(e5) v(e6) v(e7) v(e8) v(e9) v(e10) v(e11) v(e12) v(e13) v(e14) v(e15) v(done)

.control
tran 0.1n 261n
let vd = @vdd[dc]

* CHECKER
* The driver's count of wrong and unchecked bits arrives as 16 flags of 0 or 1 V; a run that did
* not reach the end counts every bit.
let errors = 0
let weight = 1
let c = 0
while c < 16
  meas tran flag find v(e{$&c}) at=261n
  let errors = errors + weight*flag
  let weight = 2*weight
  let c = c + 1
end
meas tran done_v find v(done) at=261n
let errors = errors + 65536*(1 - done_v)
print errors
let v10 = vd/10
set start = "$&v10"

* SETTLING AFTER A MODE CHANGE
* Discarded reads do not sense, so SAE rises 1, 6, 11 and 16 are the first reads that the rule
* allows after a change into fast, retention, fast and retention mode. Each latch's VREFC as SAE
* starts to rise (10% of VDD), before the latches' clock inverters switch and kick it, is
* compared with its VREFC four reads later.
let first = vector(4)
let first[0] = 1
let first[1] = 6
let first[2] = 11
let first[3] = 16
let settle = vector(4)*0
let j = 0
while j < 4
  let early = first[j]
  let late = first[j] + 4
  meas tran t_early when v(sae)=$start rise=$&early
  meas tran t_late when v(sae)=$start rise=$&late
  let c = 0
  while c < 16
    meas tran v_early find v(xsense.xsa{$&c}.vrefc) at=$&t_early
    meas tran v_late find v(xsense.xsa{$&c}.vrefc) at=$&t_late
    if abs(v_early - v_late) > abs(settle[j])
      let settle[j] = v_early - v_late
    end
    let c = c + 1
  end
  let j = j + 1
end

* FIGURES
* A level that is not a number stops the run with no figure.
if vecmax(abs(settle)) > 1
  echo Error: no reference level
  quit 1
end
let settle_fast_mv = 1000*settle[0]
let settle_ret_mv = 1000*settle[1]
let settle_fast_alternating_mv = 1000*settle[2]
let settle_ret_uniform_mv = 1000*settle[3]
let vref_settle_mv = 1000*vecmax(abs(settle))
print settle_fast_mv settle_ret_mv settle_fast_alternating_mv settle_ret_uniform_mv vref_settle_mv
.endc
.end
