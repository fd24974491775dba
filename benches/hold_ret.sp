hold_ret: two-by-two slice, victims at both SN levels, aggressor row written with opposite data at 100 MHz

* RETENTION MODE
* 8 ticks an access, sense at the start of t6, VREF from the retention tap of ref_ladder.
.param tick=1.25n ticks=8 sense_tick=6
.param hold_limit=8u
.param refsel_level={vdd}

.include benches/hold.inc

.end
