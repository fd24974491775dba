* NUMERICS OF THE WORD BENCHES
* pattern_fast, pattern_ret and mode_switch judge the words read back, where RBL clears each
* latch's reference by about 290 mV (a zero) and 840 mV (a one) at SAE. They take this file after
* benches/macro.inc, so its option card wins: trapezoidal integration at reltol 2e-3, abstol 0.1 nA
* and vntol 10 uV. whole_tt keeps the gear settings: with the sequencer as transistors these
* stopped at 26.6 ns on a time step too small.
* Their bench clock has no breakpoint: at each corner of a pulse source ngspice restarts at order 1
* with a tenth of its last step, and about half of a co-simulated bench's time points fell within
* 100 ps of a clock edge. tanh(10 sin) rises from 10% to 90% in about 44 ps, as the pulse's 50 ps
* ramp, and crosses half the supply at the same instants. With no breakpoint a step can pass over
* a whole clock pulse, which at VDD 1.08 V lost the sequencer 6 of 192 edges in 240 ns, so the decks
* cap their steps at 250 ps, under half of the clock's 625 ps half period. On the access deck at tt (doc/notes.md,
* Word benches' numerics) these settings halved the analysis time and moved RBL - VREFC at SAE by
* at most 7.7 mV and the access time by 15 ps; access itself keeps the gear settings of macro.inc.
Bclk clk_s 0 V={vdd/2*(1 + tanh(10*sin(2*pi*(time - 25p)/1250p)))}
.option method=trap reltol=2e-3 abstol=1e-10 vntol=1e-5
