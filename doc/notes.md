# Design notes

Each entry is a failure met while building the macro, with its cause and the fix. Figures name the run that gave them.

## Co-simulation of the sequencer

- **No digital output at all.** A first d_cosim deck showed every bridged output stuck at 0 V. Both adc_bridge and d_cosim default to a 1 ns delay, so within a 1 ns test nothing reached the output. The bridges now use 1 ps and d_cosim gets an explicit delay.
- **ngspice hung at the first time step.** With the sequencer behind one 24-bit input and one 53-bit output vector, ngspice ran for minutes without advancing. The Icarus shim of d_cosim keeps each Verilog port in one 32-bit word, so a wider port is corrupted. Every co-simulated port is now 16 bits or fewer.
- **The driver's co-simulation saw no ports.** With the sequencer and the testbench driver in two d_cosim instances, the second reported 0 inputs and 0 outputs, because ngspice loads one Icarus simulation per process. sim/bench.v now holds both, and each program has its own compiled top.
- **Every read counted wrong in the checker test.** The driver released RST_N one falling edge before presenting the first access, so the sequencer captured an idle read first and every later access ran one slot late. RST_N is now released on the same edge as the first access's inputs.
- **Q was sampled while the latch decided.** The checker read Q on the falling edge inside the sense tick, 0.625 ns after SAE rose. It now reads Q on the falling edge in t0 of the next access, 1.875 ns after SAE.

## Sequencer netlist

- **A port-to-port short in the transistor netlist.** Yosys wrote `assign REF_EN = RST_N`, which a SPICE subcircuit cannot express. insbuf now puts a kit buffer there. Run before opt_clean, insbuf had added 103 buffers on internal aliases, so it runs after it.
