hold_fast: two-by-two slice, victims at both SN levels, aggressor row written with opposite data at 200 MHz

* FAST MODE
* 4 ticks an access, sense at the start of t3, VREF from the fast tap of ref_ladder.
.param tick=1.25n ticks=4 sense_tick=3
.param hold_limit=2u
.param refsel_level=0

.include benches/hold.inc

.end
