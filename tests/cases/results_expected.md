# Doc

Text before.

<!-- results table (all rows) from gen/results.tcl, run of commit 1234abc -->
| Row | Limit | Figure | Netlist |
|---|---|---|---|
| access_fast: Read access, word line to latched data \| fast mode | 4 ns or less | worst 3.115 ns at ss_cold; 2.861 at tt; 2.76 at ff_hot | layout |
| pattern: Checkerboard and inverse | 0 bits or less | 0 bits at tt, ss_cold, ff_hot | layout |
| hold: Hold at 70 C | 8 us or more | worst 741.2 us at ff_hot temp=70; 895.5 at tt temp=70; no figure at ss_cold | schematic |
| leak: Standby leakage a bit, stretch | 20 pA or less (stretch) | worst 3612 pA at ff_hot (unmet); 501.3 at tt (unmet); 12.5 at ss_cold | layout |
| margin: Sense margin, # not a comment | 0 mV or more | 0.7599 mV at tt, 3sigma of 20 samples | schematic |
| decide: Latch decision margin | 0.2 ns or more | 0.6401 ns at ss_cold, worst of 2 samples | schematic |
| low_level: SN low level | -300 to 100 mV | worst 90.5 mV at ff_hot; -36.4 at ss_cold | schematic |
| p_fail: Failure probability | 1e-6 or less | 6.221e-16 at ff_hot | schematic |
<!-- end of results table from gen/results.tcl -->

Text between.

<!-- results table (specification rows) from gen/results.tcl, run of commit 1234abc -->
| Row | Limit | Figure | Netlist |
|---|---|---|---|
| Read access, word line to latched data \| fast mode | 4 ns or less | worst 3.115 ns at ss_cold; 2.861 at tt; 2.76 at ff_hot | layout |
| Checkerboard and inverse | 0 bits or less | 0 bits at tt, ss_cold, ff_hot | layout |
| Hold at 70 C | 8 us or more | worst 741.2 us at ff_hot temp=70; 895.5 at tt temp=70; no figure at ss_cold | schematic |
| Standby leakage a bit, stretch | 20 pA or less (stretch) | worst 3612 pA at ff_hot (unmet); 501.3 at tt (unmet); 12.5 at ss_cold | layout |
<!-- end of results table from gen/results.tcl -->

Text after.
