* LINE LOADS
* Wire capacitance of the drawn array's extraction, worst column or row, for the slices that hold
* single cells. make check compares these with the extraction of every run that holds gc_array.
.param c_rbl=10.5f c_wbl=9.8f c_wwl=8.5f c_rwl=10.1f
* global lines across the array's 60 um at 0.2 fF/um
.param c_global=12f
