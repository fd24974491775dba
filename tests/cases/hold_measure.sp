hold_measure: known answers for the hold measure
* Each SN holds its start level to 50 ns, then ramps linearly to its level at 10.05 us, the end of
* a 10 us window sampled on a 10 ns access.
Vhigh sn_high 0 pwl(0 1 50n 1 10.05u {high_end})
Vlow sn_low 0 pwl(0 -0.05 50n -0.05 10.05u {low_end})
R1 sn_high 0 1k
R2 sn_low 0 1k

.control
tran 10n {stop}
set t_asked = {asked}
set t_start = 50e-9
set access = 10e-9
set window = 10e-6
set high_fail = 0.6
set low_fail = 0.55
.endc
.include ../../benches/hold_measure.inc

.end
