pfail_leak: storage-node leakage at both write bit-line levels and read current, swept over SN

* SUPPLIES
Vdd vdd 0 {vdd}

* BIAS
* Word lines off. WBL at the park (VDD) and at the opposite data (VSS); RBL pre-discharged.
Vwwl wwl 0 0
Vpark wbl_park 0 {vdd}
Vdata wbl_data 0 0
Vrwl_off rwl_off 0 {vdd}
Vrwl_on rwl_on 0 0
Vrbl rbl 0 0
* The read copies hold RBL at the failure boundary at SAE: VREF - offset for a stored 0,
* VREF + offset for a stored 1.
Vrbl_high rbl_high 0 {rbl_high}
Vrbl_low rbl_low 0 {rbl_low}

* CELLS
Xpark wwl wbl_park rwl_off rbl vdd 0 gc3t
Xdata wwl wbl_data rwl_off rbl vdd 0 gc3t
Xread_high wwl wbl_park rwl_on rbl_high vdd 0 gc3t
Xread_low wwl wbl_park rwl_on rbl_low vdd 0 gc3t

* SN FORCING
* A positive current flows into the cell, so it is leakage that pulls SN down.
Vsn sn 0 0
Vsn_park sn xpark.sn 0
Vsn_data sn xdata.sn 0
Vsn_read_high sn xread_high.sn 0
Vsn_read_low sn xread_low.sn 0

* Leakage is a few fA at a high SN, so the current tolerance is set far below it.
.option abstol=1e-16

.control
@SAMPLES@
echo pfail done
.endc

.end
