write_level_measure: known answers for the write level measure
* WWL0 falls from VPP at 12.5 ns to 0 at 13.0 ns, so it passes 90% at 12.55 ns and 10% at 12.95 ns.
* SN sits at -40 mV to 10.5 ns, at 1.25 V from 11.5 to 12.55 ns and at 1.15 V from 13.5 ns on.
* WBL is low to 8.9 ns and reaches 1.19 V at 9.1 ns, half VDD at 9.0 ns.
Vvdd vdd 0 1.2
Vvpp vpp 0 2.5
Vwwl wwl0 0 pwl(0 0 6.3n 0 6.4n 2.5 12.5n 2.5 13.0n {wwl_end})
Vsn sn 0 pwl(0 -0.04 10.5n -0.04 11.5n 1.25 12.55n 1.25 13.5n {sn_end})
Vwbl wbl 0 pwl(0 1.2 6.3n 1.2 6.4n 0 8.9n 0 9.1n {wbl_end})
R1 wwl0 0 1k
R2 sn 0 1k
R3 wbl 0 1k

.control
tran 10p 16n
.endc
.include ../../benches/write_level_measure.inc

.end
