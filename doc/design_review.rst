Design review
=============

The architecture was reviewed before any circuit existed, by reviewers who had only the specification and
the architecture, working from hand calculation. A second reading raised cases C1 to C4. The
first cut of the whole macro was then read and partly rerun (L1 to L9), and the revised architecture read
again by hand (V1 to V5). Rows M1 to M3 are faults that the runs of the routed sequencer, the
bank generator and the power-up bench showed once the whole circuit was built. The signed-off
first version was then read and partly rerun (F1 to F10), and the revised architecture for the sampled
references, the sleep mode and the drawn periphery read by hand (W1 to W5). Every
finding is listed below with the test or run that covers it. A finding whose test is not built yet
names the pending entry that carries it. Latch and column
figures in the L and V rows are from `signoff sim` runs of commit e97c3aa, and the others name their
run.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - R1
     - A high SN drops by 0.1 to 0.2 V when WWL falls, through MW's overlap and channel charge.
     - serious
     - wwl_drv falls with a controlled edge while WBL is still driven. Hold margins start 1 ns after
       the fall. The SN-high budget is VDD - 0.2 V.
     - write_level prints sn_high_mv after the fall (rows write_level_slow, write_level_fast). The
       hold benches write with the real drivers.
   * - R2
     - The high-SN write is hardest at ss, 0 C, VDD 1.32 V and VPP 2.25 V, a pairing no locked
       corner has.
     - serious
     - MW's length is capped at that pairing, which is a project row.
     - write_level_slow at ss_cold with vdd 1.32 and vpp 2.25.
   * - R3
     - Latch kickback differs between RBL (one latch) and VREF (16 latches).
     - serious
     - The first cut put at least 16 times C_RBL (0.3 pF) of cap_cmim on VREF. With 0.4 pF on VREF the
       tail kicked RBL by 90 mV and VREF by 51 mV, and every stored 0 read as 1. Each latch now has
       dummy input devices that cancel most of its kick. Kick difference budget 10 mV.
     - column prints kick_diff_mv with all 16 latches on the real VREF. With the final latch it
       reads 32 to 46 mV, past the 10 mV budget (pending ``kick_budget``), while sense_margin, which
       includes the kick, is met.
   * - R4
     - X of a cell that held a low SN dumps charge onto RBL when a stored 0 is read.
     - serious
     - Small X and RBL drains. Each tap sits midway between the worst stored 0 (with leakage and X)
       and the worst stored 1. RWL_N stays low through the sense tick.
     - column reads with the other rows holding opposite data and prints both RBL levels at SAE.
   * - R5
     - CI time did not close with the logic as transistors in every corner bench.
     - serious
     - The logic is co-simulated through d_cosim behind kit buffers in the corner benches. The
       transistor logic runs once, in whole_tt.
     - CPU minutes of each bench from the CI run, in the README.
   * - R6
     - Logic and clock at 800 MHz take about 780 uW, leaving 270 uW.
     - serious
     - Logic budget 800 uW. D is captured on writes only. The park at VDD needs no source of its
       own (L1), so it costs no standing current.
     - whole_tt prints power_mw (power_active): 0.786 mW at tt with the park at VDD and the first-cut
       latch, 1.153 mW with the final latch and ladder (CI run of commit 282ac3e), 1.162 mW with
       the sequencer's registered capture enable (CI run of commit d1b7474).
   * - R7
     - No bench changed MODE, and a fast-written word read in retention mode sees twice the
       up-stress of hold_ret.
     - serious
     - The datasheet's mode rule, and the mode_switch bench.
     - mode_switch errors at every corner (project row mode_switch).
   * - R8
     - The hold benches bisected with an offset-free latch.
     - serious
     - One read-good definition: RBL clears VREF at SAE by 30 mV in the data direction.
     - hold_fast and hold_ret use it, and pfail finds each sample's failure level by it (a read
       transient of the nominal cell, then that sample's read current).
   * - R9
     - The estimator used one SN capacitance, though a high SN has about half the capacitance of a
       low one.
     - serious
     - Hold from the SN charge between start and failure level, per sample.
     - pfail at zero shift against a transient of the same cell at ff_hot and 70 C under the
       duty-cycled bit line (row pfail_slope, 20% or less: 16.1% on commit 55e8909).
   * - R10
     - A max-only row passes 0, and the estimator could print 0 when its search failed.
     - serious
     - Failed operating points stop the estimator. No failing point within 8 sigma prints the
       8-sigma tail as a bound. Garbled, truncated and repeated files are refused.
     - tests/pfail.tcl: 4-sigma and 6-sigma analytic tails within 2x, an unreachable limit that
       prints the 8-sigma bound, garbled, truncated, repeated and missing sample files refused. Row
       pfail_mc: importance sampling against plain Monte Carlo of the same cell near 1e-2. The
       pattern checkers count unchecked bits as errors, tested in tests/run.tcl.
   * - R11
     - MW's length had no upper bound in the sizing loop.
     - minor
     - The cap of R2, with MS widened where it binds.
     - write_level_slow.
   * - R12
     - The standby stretch cannot be met with the ladder on or the logic leaking.
     - minor
     - Ladder off while RST_N is low. Standby is measured with CLK stopped and RST_N low.
     - standby at every corner (standby_leak, a stretch row).
   * - R13
     - A 30 kOhm ladder draws 49 uA at ff_hot.
     - minor
     - Ladder of 37 kOhm or more.
     - standby prints the ladder current at ff_hot.
   * - C1
     - A high SN written over a low one loses charge when X later falls from VDD through MS's
       gate-drain capacitance. An estimator that takes its starting charge with X already low counts
       that charge as usable.
     - serious
     - Every victim is written with opposite data before its final write. The estimator will take
       its starting charge with X at VDD and its failure charge with X discharged by the read.
     - hold_fast, hold_ret and write_level write opposite data first. pfail takes each sample's
       starting charge with X at VDD and its failure charge with X at its level after a read.
   * - C2
     - VREF has not settled at the first read after a MODE change, because the VREF capacitor shares
       charge with the newly selected tap.
     - serious
     - A read is valid from the third access after a change into fast mode and from the second
       after a change into retention mode (column bench at tt, first cut of the latch). The column
       margin is measured at the first permitted read in each direction under mismatch.
     - column, first permitted read after each MODE change; mode_switch.
   * - C3
     - A model compared with a straight-line extrapolation of the transistor hold can agree with it
       while both miss the true hold.
     - serious
     - The transistor decay is simulated in segments from preset SN levels to the failure level, and
       the times are added, without extrapolation.
     - model_hold (model bench at tt and 70 C, 20% or less): 1.98% in the CI run of commit d1b7474 (fast mode 15.83 against 16.15 ms, retention 25.42 against 25.75 ms). The bench also
       prints the straight line from the first segment's slope, which falls 19 to 26% short at
       every corner.
   * - C4
     - The hold of a word written in retention mode and read after a switch to fast mode was
       undefined.
     - serious
     - The datasheet states that a fast-mode read is valid only within 2 us of the word's write,
       whichever mode wrote it, and that older words must be read in retention mode.
     - mode_switch reads retention-written words in fast mode and fast-written words in retention
       mode.
   * - P1
     - park_sweep at ff_hot finds that a park level near VDD lengthens the shorter hold by 296%
       (about 260% already at 106 mV, retention mode).
     - closed by L1
     - The park moved to VDD through wbl_drv's own PMOS, with no park source (L1, V1).
     - park_sweep, project row park_level.
   * - L1
     - The write bit lines parked at VSS, though park_sweep at ff_hot and 70 C gave a shorter hold
       four times longer with the park at VDD.
     - serious
     - wbl_drv is a NAND of DL and WDRV. WBL parks at VDD whenever WDRV is low. A stored 1 is
       written by pulling WBL low for t1 and t2, and WBL returns to VDD only after WWL has fallen.
     - park_level (park_sweep at ff_hot and fs_hot, the park in use within 5% of the best level's
       hold). write_low_slow and write_low_fast (low SN 1 ns after WBL returns, 100 mV or less).
   * - L2
     - MW was 0.8 um long, the longest the write allowed, so write_level_slow was met by 4.5 mV
       while the hold had decades to spare.
     - serious
     - MW at 0.45 um, the shortest that meets the hold, lengthened only where the estimator misses
       1e-6. Each length tried is recorded in doc/notes.md.
     - write_level_slow and write_level_fast, the hold rows and pfail_8us at 0.45 um.
   * - L3
     - The latch's 3-sigma offset was about 47 mV against the 30 mV budget, and the column bench's
       calibration diverged at ss_cold and still printed a margin.
     - serious
     - The offset came mostly from each latch's own kick timing. The clock inverter, reset devices,
       input pair (12u/0.2u) and dummies were resized and the RBL dummy trimmed. The column bench
       finds each trip by a bounded search that stops with an error, and every analysis checks that
       it reached its stop time. B stays at 30 mV.
     - sense_margin at tt, ss_cold and fs_hot with 20 samples. latch prints the offset sigma by
       bisection. tests/cases/sense_figures.sp checks the margin and offset arithmetic.
   * - L4
     - hold_ret at sf_cold stopped at 1.99 us on a time step too small, and an earlier run printed
       a hold from the truncated window.
     - serious
     - The window caps its step at 1 ns. The hold measure compares the time reached with the time
       asked and exits 1 with no hold. Every storage node of a failure-level read is preset.
     - hold_ret and hold_fast at every corner at 70 C. tests/cases/hold_measure.sp feeds the
       measure a truncated window and known ramps.
   * - L6
     - Holds of hundreds to thousands of us are printed from a window of 1.25 times the limit.
     - minor
     - The bench and the README call them projections, and the rows are judged on 8 us and 2 us.
       The model's transistor reference is simulated in segments (C3).
     - hold_fast, hold_ret; the model's hold against its segment-wise reference (model_hold) and
       the model's full-array hold patterns at every corner (model_array).
   * - L5
     - CI took 560 CPU minutes, 79 minutes on 8 cores.
     - serious
     - CI must finish within 90 minutes on 8 cores, and every addition pays for itself: the column
       bench went from about 84 to about 55 CPU s a sample and the hold benches from 2456 to 2138
       CPU s over their corners. The 30-minute aim stays unmet.
     - The CPU table of the CI run of commit d1b7474 in the README: 89 minutes on 8
       cores, about 647 CPU minutes of benches.
   * - L7
     - The hold slices load RBL with 5 fF in place of the latch, so their failure search sees no
       kick.
     - minor
     - The slices and the estimator's read take the final latch's loads (34 fF on RBL, 0.54 pF on
       VREF). Kick is held in the column bench with all 16 latches.
     - column prints kick_diff_mv: 32 to 46 mV against the 10 mV budget, listed in
       ``kick_budget``. sense_margin, which includes the kick, is met.
   * - L8
     - hold_fast.sp and hold_ret.sp were 268-line near copies, and column.sp was 516 lines.
     - minor
     - One slice include and one measure include for both hold benches. column.sp is 369 lines.
     - tests/cases/hold_measure.sp and tests/cases/sense_figures.sp.
   * - L9
     - Standby leakage was 404 pA a bit at tt and 70 C against the 20 pA stretch, and where it went
       was not known.
     - minor
     - The core draws each block's VDD through its own 0 V source, and standby prints the share of
       the array, the word-line, read and write drivers, the latches, the ladder and the kit
       buffers. At tt and 70 C, in the CI run of commit 282ac3e, it is 501 pA a bit: latches 192,
       buffers 121, array 95, word-line drivers 54, read and write drivers 15 each, ladder 9.
       The row stays a stretch row, and a gated periphery is a candidate mode.
     - standby at every corner (standby_leak, stretch).
   * - V1
     - With the park at VDD, a pull-down gated by DL alone would fight the park in every column
       whose last word was a 1, about 0.25 mA a column.
     - serious
     - The pull-down is two NMOS in series, on DL and on WDRV.
     - wbl_park (write_level: WBL below VDD in t3 with DL = 1, 20 mV or less at ss_cold and
       ff_hot). whole_tt power_mw.
   * - V2
     - SAE was high for one tick, and a latch sized for offset could decide after SAE fell.
     - serious
     - The latch's offset was bought with the input pair and the clock inverter, not the
       cross-coupled devices. It still left only 0.11 to 0.16 ns at ss_cold, so SAE is now held to
       the falling clock edge inside the next t0, as the timing allows.
     - latch_decide (latch bench at ss_cold, at least 0.2 ns before SAE falls). access_fast and the
       pattern rows at ss_cold.
   * - V3
     - Larger dummies load VREF with about 0.5 pF, and after a MODE change VREF was still 23 to
       28 mV off at the first read that the mode rule allows.
     - serious
     - The ladder string went from 42.6 to 12.6 kOhm (about 81 uW more). The mode rule stays. The
       hold slices take 34 fF and 0.54 pF from the final latch.
     - latch_vref_settle (latch bench, 2 mV or less at tt and ss_cold). mode_switch at every corner.
       whole_tt power_mw.
   * - V4
     - A fallback B measured in the same fixed-seed run would make sense_margin pass by
       construction.
     - minor
     - The fallback was not needed: sense_margin is met with B = 30 mV.
     - sense_margin in CI.
   * - V5
     - The cell needs about 3.9 um down by the kit's rules, not 3.4, and NWell stripes tied at their
       ends leave the middle past the latch-up distance.
     - minor
     - The array is drawn (gen/gc_array_layout.tcl): the cell is 3.45 by 4.15 um, and tie columns
       at both ends and at mid-array leave no diffusion more than 14.6 um from a tie of its well.
       Benches that hold the array simulate its extraction, and the slices, write_level, park_sweep
       and the estimator take its line capacitances (RBL 10.5, WBL 9.8, WWL 8.5, RWL_N 10.1 fF,
       the worst column or row). signoff's DRC runs the kit's full deck as well, and fails on
       LU.a and LU.b (a copy without the mid-array ties gave 120 and 50 places), so no 'tool:'
       entry is needed; the script's own check stays.
     - signoff/gc_array.toml: DRC (LU.a included), LVS, extraction and array_read at every corner
       (216 to 272 mV, CI run of commit 57363f1, SIGNOFF PASS); the script's tie-distance check in
       every build (14.6 um) and its failing case in tests/run.tcl; ``make check`` shows that every
       run holding the array simulated the extraction (26 runs in that CI run).
   * - M1
     - Routed by the kit's flow, the sequencer missed setup by 0.32 ns at the slow Liberty corner
       with a 5% derate. The clock tree delays the ungated flops to match those behind the two
       clock gates, which leaves the gates about 0.4 ns early, and their enables were decoded from
       tick and mode_q. The half-tick path into the SAE stretch flop, through its reset gate,
       missed by 0.12 ns.
     - serious
     - The capture gates' enable comes from a flop set on the edge into the last tick, and the SAE
       stretch flop has no reset (phase_sae, its input, is reset). A lockstep run of the old and new
       RTL over 20,000 random ticks differed only in SAE for half a tick after a reset asserted in a
       sense tick.
     - flow_setup, flow_hold, flow_route (flow bench, setup +0.042 ns, hold +0.102 ns, no violation, in the CI run of commit d97eda2); logic_reset on the RTL and
       on the gate netlist.
   * - M2
     - In a bank, a macro that is not written still reads on every access, because the macro has no
       enable pin, so its read word lines pulse (about 0.2 mW a macro at 200 MHz, estimated).
     - minor
     - None yet. Its hold is safe, since its write bit lines stay at the park. An enable that gates
       RWL_EN and SAE in the sequencer would remove the cost.
     - bank_pattern (a 64-word bank on four models, both modes); tests/bank.tcl.
   * - M3
     - The VDD ramp lifts every storage node through MS's gate capacitance by 1.0 to 1.3 V, so no
       stored word survives power-up.
     - minor
     - The datasheet states that contents are undefined after power-up. The power-up bench judges
       the word lines against MW's threshold and the storage nodes over the VPP ramp only.
     - powerup_wwl, powerup_sn, powerup_ref at every corner.
   * - F1
     - The latch's trip point moved with the other columns' data: +53.1, -34.1 and +10.2 mV with
       fresh ones, fresh zeros and alternating data in fast mode, 87 mV in all, against B = 30 mV.
       The shared VREF moved 14.6 mV before SAE and took the other latches' kicks after it.
     - serious
     - Each latch samples VREF onto its own VREFC through a switch on SMP, holds it through the
       read and keeps its tail low between senses; dummies re-centred (doc/notes.md, Sampled
       references).
     - trip_spread (column, full run without mismatch, four patterns, both modes, 5 mV or less at
       every corner); sense_margin searches every latch with the other columns at their failure
       levels and bounds the weakest one in the three fresh patterns.
   * - F2
     - sense_margin was judged at three corners; ff_hot gave -7.86 mV at 3 sigma and the crossed
       corner ff_slowrc -4.5 mV.
     - serious
     - sense_margin is judged at every corner in the worst pattern.
     - sense_margin at five corners, 20 samples. The crossed corners were not run again on the
       sampled references (signoff/pending, crossed_sense_ff_slowrc).
   * - F3
     - pfail's search checks eight points on one ray and prints a one-dimensional tail as a bound.
     - minor
     - Taken with the sleep mode: a search that reaches the failure surface and a bound in three
       dimensions.
     - Not built yet (signoff/pending, pfail_search).
   * - F4
     - The latch bench drove RBL from a source through 1 MOhm and checked settling on alternating
       data only.
     - minor
     - latch and latch_reads run the sense row on real read cells through the sequencer's own
       reads, with discarded reads of uniform and alternating words.
     - latch_vref_settle, latch_residue, sense_drift, sense_undershoot, sense_reads.
   * - F5
     - SAE is stretched into the next t0 while PRE pulls RBL low from the t0 edge, and no bench
       drove PRE under a slow decision.
     - minor
     - The column bench raises PRE at that edge with every read cell B past its latch's trip
       point, both ways.
     - latch_edge (no latch undecided at the edge, every corner) and latch_decide (ss_cold).
   * - F6
     - standby co-simulated the sequencer, so its cells' leakage was missing; macro.inc's reltol
       overrode the configuration's.
     - minor
     - The configuration states the reltol that each deck runs at. With the sequencer as
       transistors driving the core, the standby deck took about 47 Newton iterations a step once
       the clock had stopped, so a transistor copy of the sequencer now sits beside the
       co-simulated one on the same clock and pins, on a metered supply.
     - [spice] in signoff/edram.toml; standby prints leak_seq_pa and counts it in
       leak_pa_per_bit (doc/notes.md, Standby).
   * - F7
     - Half of a co-simulated bench's time points followed the analog bench clock's edges.
     - minor
     - The co-simulated sequencer takes its clock at the vertices of a triangle wave, whose only
       breakpoints carry its edges, in pattern_fast, pattern_ret, access, mode_switch and the
       sense benches. A d_osc clock let Icarus run past steps that ngspice then rejected, and was
       taken out.
     - The README's CPU table from the CI run of commit f8e6e93 (30.7 minutes on 8 cores); the
       four benches at every corner against the pulse clock (doc/notes.md, Vertex clock).
   * - F8
     - Back-to-back reads of 0000 at ff_hot kicked RBL to -0.50 V and VREF to -0.12 V, and VREF
       sat 29 mV under its tap through sixteen reads.
     - serious
     - The dummies' edge is delayed until the pair's channels form, and back-to-back reads hold
       their references, which the latches restore as they reset.
     - sense_undershoot (-200 mV or more) and sense_drift (2 mV or less) at every corner
       (latch_reads, 33 back-to-back reads).
   * - F9
     - The whole macro wrote a high SN about 70 mV above the write_level slice.
     - minor
     - The macro's figure was taken halfway down the word line's fall; the slice used the
       schematic cell's pre-layout capacitance. write_level now simulates the extracted array,
       and the hold slices carry the storage-node coupling of paired rows.
     - write_level_slow, write_level_fast; doc/notes.md (Slices against the extraction).
   * - F10
     - pfail's reader took a hold of nan as a pass and a repeat written with other digits as new.
     - serious
     - Taken with the sleep mode.
     - Not built yet (signoff/pending, pfail_reader).
   * - W1
     - Sixteen VREFC on the line settle slowly after a MODE change, and SMP rising under SAE shares
       each read's kick into the next read's reference.
     - serious
     - SMP is high in every tick with no sensing read, through discarded reads, and from the second
       rising edge after SAE falls; discarded reads do not sense; the MODE rule discards two
       accesses in either direction.
     - latch_vref_settle (tt, ss_cold), latch_residue and sense_drift (every corner), logic_bench
       (SMP phases under random traffic).
   * - W2
     - On wake the flops come up in arbitrary states and a phase_wwl at 1 would write a row.
     - serious
     - Taken with the sleep mode.
     - Not built yet (signoff/pending, sleep).
   * - W3
     - Pull-ups on VDDP would feed VDDP from the clamped lines in sleep.
     - serious
     - Taken with the sleep mode.
     - Not built yet (signoff/pending, sleep).
   * - W4
     - wwl_drv and the pre-discharge devices leak in sleep.
     - serious
     - Taken with the sleep mode.
     - Not built yet (signoff/pending, sleep).
   * - W5
     - With the ladder on VDDP the header's drop divides into the taps.
     - serious
     - Taken with the sleep mode.
     - Not built yet (signoff/pending, sleep).
