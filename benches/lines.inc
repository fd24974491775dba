* LINE LOADS
* Wire capacitance of the drawn array's extraction, worst column or row, for the slices that hold
* single cells. make check compares these with the extraction of every run that holds gc_array.
.param c_rbl=10.5f c_wbl=9.8f c_wwl=8.5f c_rwl=10.1f

* Coupling between the storage nodes of the two rows that share a column pair
.param c_sn_pair=21.5a

* global lines across the array's 60 um at 0.2 fF/um
.param c_global=12f

* LATCH LOADS
* One sa_latch at tt and 27 C, from the imaginary part of the input current of an AC analysis at
* 1 MHz with RBL and VREF biased at the fast tap (0.288 V of 1.2 V), SAE low. The retention tap
* (0.384 V) gives 0.8% less. VREF sees the sampling capacitor and the input devices while SMP is
* high, and only the sampling switch while it is low.
.param c_latch_rbl=34.5f
.param c_latch_vref_sampling=51.0f c_latch_vref_held=0.49f
