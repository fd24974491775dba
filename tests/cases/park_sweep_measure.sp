park_sweep_measure: known answers for the park sweep's hold integration and ranking
* Each cell is a current into its storage node, and only the swept cell has capacitance, 4 fF. The
* swept cell leaks least with the park at half VDD. The levels are set so that 12 grid steps of
* 24 mV lie between the start and the failure level of a high SN in both modes.
.param start_high=0.89 start_low=0.0
.param fail_high_fast=0.65 fail_low_fast=0.5
.param fail_high_ret=0.65 fail_low_ret=0.5
.csparam start_high={start_high}
.csparam start_low={start_low}
.csparam fail_high_fast={fail_high_fast}
.csparam fail_low_fast={fail_low_fast}
.csparam fail_high_ret={fail_high_ret}
.csparam fail_low_ret={fail_low_ret}
.csparam duty_fast=0.5
.csparam duty_ret=0.25
.csparam vdd_level=1.2

Vpark park_src 0 0
Vuse wbl_park 0 1.2
Vsn sn 0 dc 0 ac 1
Vsn_idle sn xidle.sn 0
Vsn_park sn xpark.sn 0
Vsn_low sn xlow.sn 0
Vsn_high sn xhigh.sn 0
Bidle xidle.sn 0 I = 1e-15 * (1 + 4 * pow(V(park_src) / 1.2 - 0.5, 2))
Cidle xidle.sn 0 4f
Bpark xpark.sn 0 I = {use_fa} * 1e-15
Blow xlow.sn 0 I = {low_fa} * 1e-15
Bhigh xhigh.sn 0 I = 1e-15

.include ../../benches/park_sweep_measure.inc

.end
