array_read: the drawn array alone, a far-row read of both data against the fast tap
* gc_array is the extraction (capacitance only) under signoff/gc_array.toml and signoff/edram.toml.
* Ideal sources drive its word and bit lines with 100 ps edges, so the figure is the array's own.
*
* Column 14 reads a stored 1 (low SN) in row 15 with a stored 0 in the 15 other rows; column 15
* reads a stored 0 in row 15 whose X was left at VDD by an earlier 1, with a stored 1 in the 15
* other rows, whose read devices leak onto its RBL. Every other column stores 0.
*   0 to 3 ns    write every row: WBL15 low (1), the rest at the park (0)
*   3 to 6 ns    write row 15: WBL14 low (1), WBL15 back at the park (0)
*   7 ns         PRE falls and RWL_N15 falls
* RBL is sampled 2.0 ns after RWL_N15 falls: the 2.5 ns from the clock edge of t1 to that of SAE
* in fast mode, less 0.5 ns for the path from the clock edge to RWL_N (0.31 ns at tt and 0.41 ns
* at ss_cold in the access bench); SAE's own delay from its clock edge is not credited.

.param tedge=100p
.param tread=7n
.param tsample={tread + tedge/2 + 2n}
* The macro's fast tap (0.24 VDD, ref_ladder) and its read rule's offset budget B of 30 mV, which
* the behavioural model's reads and the sense benches also take
.param vref={0.24*vdd}
.param budget=30m

Vdd vdd 0 {vdd}

* WORD LINES
Vwwl_rest wwl_rest 0 pwl(0 0 1n 0 {1n+tedge} {vpp} 2n {vpp} {2n+tedge} 0)
Vwwl15 wwl15 0 pwl(0 0 1n 0 {1n+tedge} {vpp} 2n {vpp} {2n+tedge} 0
+ 4n 0 {4n+tedge} {vpp} 5n {vpp} {5n+tedge} 0)
Vrwl_rest rwl_rest 0 {vdd}
Vrwl15 rwl15 0 pwl(0 {vdd} {tread} {vdd} {tread+tedge} 0)

* BIT LINES AND PRE
Vwbl_park wbl_park 0 {vdd}
Vwbl14 wbl14 0 pwl(0 {vdd} 3.5n {vdd} {3.5n+tedge} 0 6n 0 {6n+tedge} {vdd})
Vwbl15 wbl15 0 pwl(0 {vdd} 0.5n {vdd} {0.5n+tedge} 0 3n 0 {3n+tedge} {vdd})
Vpre pre 0 pwl(0 {vdd} {tread} {vdd} {tread+tedge} 0)

Xarr
+ wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest
+ wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl15
+ rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest
+ rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest rwl15
+ wbl_park wbl_park wbl_park wbl_park wbl_park wbl_park wbl_park wbl_park
+ wbl_park wbl_park wbl_park wbl_park wbl_park wbl_park wbl14 wbl15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ pre vdd 0 gc_array

* Each RBL carries one latch's input (34 fF with SAE low, as in the hold slices).
Xcl14 rbl14 0 cparasitic c=34f
Xcl15 rbl15 0 cparasitic c=34f

* The storage nodes have no path at DC, so the run starts from zero (uic) and the first write
* sets every cell.
.tran 20p {tsample + 0.2n} uic
.save v(rbl14) v(rbl15)

.meas tran rbl_one find v(rbl14) at={tsample}
.meas tran rbl_zero find v(rbl15) at={tsample}
.meas tran rbl_one_mv param='rbl_one*1000'
.meas tran rbl_zero_mv param='rbl_zero*1000'
* Margin of the worse read past the fast tap and B, in the direction of its data
.meas tran margin_mv param='(min(rbl_one - vref, vref - rbl_zero) - budget)*1000'
.end
