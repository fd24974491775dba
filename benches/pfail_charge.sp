pfail_charge: storage-node charge against SN, with X at VDD and with X at its level after a read

* SUPPLIES
Vdd vdd 0 {vdd}

* BIAS
Vwwl wwl 0 0
Vpark wbl_park 0 {vdd}
Vrwl_off rwl_off 0 {vdd}
Vrbl rbl 0 0
Xcell wwl wbl_park rwl_off rbl vdd 0 gc3t

* RAMPS
* SN falls through the grid at one step a ns with X at VDD, X then falls to its level after a read
* in 10 ns, and SN climbs back. Each step carries about 100 nA, far above any leakage, so the
* integrated current is the charge of the quasi-static states passed.
.param top={grid_low+(grid_count-0.5)*grid_step} bottom={grid_low-0.5*grid_step}
.param t_down={grid_count*1n} t_x={grid_count*1n+10n} t_up={2*grid_count*1n+10n}
Vsn sn 0 pwl(0 {top} {t_down} {bottom} {t_x} {bottom} {t_up} {top})
Vsn_cell sn xcell.sn 0
Vx x 0 pwl(0 {vdd} {t_down} {vdd} {t_x} {x_read} {t_up} {x_read})
Vx_cell x xcell.x 0

.option abstol=1e-12

.control
@SAMPLES@
echo pfail done
.endc

.end
