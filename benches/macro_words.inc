* NUMERICS OF THE WORD BENCHES
* pattern_fast, pattern_ret and mode_switch judge the words read back, where RBL clears each
* latch's reference by about 290 mV (a zero) and 840 mV (a one) at SAE. They take this file after
* benches/macro.inc, so its option card wins: trapezoidal integration at reltol 2e-3, abstol 0.1 nA
* and vntol 10 uV. On the access deck at tt (doc/notes.md, Word benches' numerics) these settings
* cut the analysis time by about a third and moved RBL - VREFC at SAE by at most 5.3 mV and SAE by
* 29 ps against a run at gear and reltol 1e-4; access itself keeps the gear settings of macro.inc,
* as its figure is a time. whole_tt keeps them too: with the sequencer as transistors these
* settings stopped at 26.6 ns on a time step too small.
* The decks' clock is a triangle wave whose vertices carry the sequencer's edges (gen/harness.tcl).
* A clock with no breakpoint reached the sequencer's bridge only at accepted time points, so its
* edges moved by up to the step, and at ss_cold a write was lost (doc/notes.md).
.option method=trap reltol=2e-3 abstol=1e-10 vntol=1e-5
