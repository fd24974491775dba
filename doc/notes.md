# Design notes

Each entry is a failure met while building the macro, with its cause and the fix. Figures name the run that gave them.

## Co-simulation of the sequencer

- **No digital output at all.** A first d_cosim deck showed every bridged output stuck at 0 V. Both adc_bridge and d_cosim default to a 1 ns delay, so within a 1 ns test nothing reached the output. The bridges now use 1 ps and d_cosim gets an explicit delay.
- **ngspice hung at the first time step.** With the sequencer behind one 24-bit input and one 53-bit output vector, ngspice ran for minutes without advancing. The Icarus shim of d_cosim keeps each Verilog port in one 32-bit word, so a wider port is corrupted. Every co-simulated port is now 16 bits or fewer.
- **The driver's co-simulation saw no ports.** With the sequencer and the testbench driver in two d_cosim instances, the second reported 0 inputs and 0 outputs, because ngspice loads one Icarus simulation per process. sim/bench.v now holds both, and each program has its own compiled top.
- **Every read counted wrong in the checker test.** The driver released RST_N one falling edge before presenting the first access, so the sequencer captured an idle read first and every later access ran one slot late. RST_N is now released on the same edge as the first access's inputs.
- **Q was sampled while the latch decided.** The checker read Q on the falling edge inside the sense tick, 0.625 ns after SAE rose. It now reads Q on the falling edge in t0 of the next access, 1.875 ns after SAE.

- **The driver's outputs never reached the pins.** In the first whole-macro access run the sequencer left reset but RST_N, WE and A stayed at 0 V and every read returned the power-up Q (errors = 16). The harness used the same digital node names for the driver's pin outputs and for the pins read back into the sequencer, so two drivers fought on each node. The driver's outputs now carry their own suffix (access at tt: errors = 0).

## Whole-macro simulation

- **Kit buffers wired backwards.** The first whole-macro runs showed every pin and the bench clock stuck near 0.6 V, and the operating point failed through gmin and source stepping. The harness had written the kit buffers input first, but sg13g2 cells list the output first (X A VDD VSS), so each buffer drove its own source. With the pins swapped, the operating point converges by dynamic gmin stepping.
- **The operating point hung with unknown enables.** Before the first clock edge the sequencer's outputs are unknown, and the DAC bridges put them at their default undefined level. The bridges now hold unknown outputs low.
- **Whole-macro benches ran at 15 to 20 s per simulated ns.** A 3 ns window took 81 s, of which 53 s went to factoring the matrix with Sparse 1.3 (394 iterations). KLU took the same window in 15 s with the same iterations. reltol = 1e-4 more than doubled the time points against the default 1e-3. The configuration now sets KLU for every bench, and the whole-macro benches use reltol = 1e-3 (access at tt: 35 ns in 114 s).

## Sequencer netlist

- **A port-to-port short in the transistor netlist.** Yosys wrote `assign REF_EN = RST_N`, which a SPICE subcircuit cannot express. insbuf now puts a kit buffer there. Run before opt_clean, insbuf had added 103 buffers on internal aliases, so it runs after it.
