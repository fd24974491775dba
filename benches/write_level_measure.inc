* WRITE LEVEL MEASURE
* Runs on the plot of the write transient: v(wwl0), v(sn), v(vpp), v(wbl) and v(vdd).
* Every measured value starts at -1, because a failed measure keeps the old value. A figure is printed only when all of its measures succeeded.
.control
let t90 = -1
let t10 = -1
let sn_before = -1
let sn_after = -1
meas tran vpp_level find v(vpp) at=1n
let level90 = 0.9 * vpp_level
let level10 = 0.1 * vpp_level
meas tran t90 when v(wwl0)=$&level90 fall=1 td=12n
meas tran t10 when v(wwl0)=$&level10 fall=1 td=12n
if t10 > 0
  let t_sample = t10 + 1n
  meas tran sn_after find v(sn) at=$&t_sample
end
if sn_after > 0
  let sn_high_mv = 1000 * sn_after
  echo "sn_high_mv = $&sn_high_mv"
else
  echo "write_level: WWL0 did not fall through 10% of VPP after 12 ns, or SN was not above VSS"
end

* LOW LEVEL AND PARK
* The data-1 write ends when WDRV falls at 8.75 ns. WBL must then return to VDD and stay there
* through t3 although DL still holds 1, and the low SN is sampled 1 ns after WBL is back.
let t_back = -1
let sn_low = -1
let wbl_t3 = -1
meas tran vdd_level find v(vdd) at=1n
let half = vdd_level / 2
meas tran t_back when v(wbl)=$&half rise=1 td=8.7n
if t_back > 0
  let t_low = t_back + 1n
  meas tran sn_low find v(sn) at=$&t_low
  meas tran wbl_t3 find v(wbl) at=9.9n
end
if (t_back > 0) & (wbl_t3 > 0)
  let sn_low_mv = 1000 * sn_low
  let wbl_park_drop_mv = 1000 * (vdd_level - wbl_t3)
  echo "sn_low_mv = $&sn_low_mv"
  echo "wbl_park_drop_mv = $&wbl_park_drop_mv"
else
  echo "write_level: WBL did not return to the park after the data-1 write"
end

* A word line that never reached 90% of VPP has no fall time, but its SN level still counts.
if t90 > 0 & t10 > t90
  meas tran sn_before find v(sn) at=$&t90
  let sn_drop_mv = 1000 * (sn_before - sn_after)
  let wwl_fall_ns = 1e9 * (t10 - t90)
  echo "sn_drop_mv = $&sn_drop_mv"
  echo "wwl_fall_ns = $&wwl_fall_ns"
else
  echo "write_level: WWL0 did not reach 90% of VPP, so sn_drop_mv and wwl_fall_ns are not printed"
end
.endc
