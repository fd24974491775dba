* Line loads that match tests/cases/lines_extracted.spice: RBL1 6.5 fF, WBL0 4 fF, WWL1 7.5 fF,
* RWL_N0 9 fF and 20 aF between the storage nodes of rows 0 and 1 in column 0
.param c_rbl=6.5f c_wbl=4f c_wwl=7.5f c_rwl=9f
.param c_sn_pair=20a
.param c_global=12f
