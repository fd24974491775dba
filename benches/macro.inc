* SUPPLIES
* The testbench drivers and loads run on their own supply, so the macro's currents stay apart. Each
* run starts from every node at 0 V (the decks' .tran takes uic) and ramps VDD and the testbench
* supply, then VPP, while RST_N is low: the operating point of the macro with its sampled
* references did not converge at sf_cold, nor at tt with the sequencer as transistors.
Vdd vdd 0 pwl(0 0 0.2n 0 1.2n {vdd})
Vpp vpp 0 pwl(0 0 1.2n 0 2.2n {vpp})
Vio vio 0 pwl(0 0 0.2n 0 1.2n {vdd})

* RELTOL
* The whole-macro benches run at reltol 1e-3, not at the 1e-4 of signoff/edram.toml's [spice]: this
* card comes after those options, and the later card wins. 1e-4 more than doubles the time points,
* and these benches judge logic levels and edges, or supply currents averaged over a window.
.option reltol=1e-3
