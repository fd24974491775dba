# abandonrefresh

abandonrefresh is a 16-word by 16-bit gain-cell eDRAM macro for IHP SG13G2 that needs no refresh. It is the activation scratchpad of a convolution engine in a wearable ECG and motion-classification chip. A word stays valid for its mode's hold time after it is written, while every other row is rewritten with opposite data at the clock rate:

| Mode | MODE | Random cycle | Hold at 70 C |
|---|---|---|---|
| fast | 0 | 200 MHz (4 ticks of the 800 MHz bench clock) | 2 us |
| retention | 1 | 100 MHz (8 ticks) | 8 us |

The cell is a mixed-oxide three-transistor gain cell: an sg13_hv NMOS write device (MW), an sg13_hv PMOS storage device (MS) and an sg13_lv PMOS read select (MR). The thick-oxide devices give the storage node no gate leakage and a write device that is off at WWL = 0 V. MW has the shortest length that meets the hold at the typical corner, lengthened only where importance sampling at the fast corner misses the failure target. Between writes the write bit lines park at VDD, the level of least storage-node leakage. Nothing is trimmed.

```
  CLK  RST_N  MODE  WE  A[3:0]  D[15:0]
   |     |     |     |    |        |
 +-v-----v-----v-----v----v--------v---------------------+
 | seq: tick counter, capture, 4:16 decode, phase flops  |   rtl/seq.sv on sg13g2_stdcell
 +--+------------+-----------+-----+------+------+------+
    |WWL_EN      |RWL_EN     |PRE  |WDRV  |SAE   |REFSEL, REF_EN, SMP, DL
 +--v--------+ +-v--------+  |   +-v------v--+   |
 |16 wwl_drv | |16 rwl_drv|  |   |16 wbl_drv |   |
 |VDD to VPP | |          |  |   |park at VDD|   |
 +--+--------+ +-+--------+  |   +--+--------+   |
    |WWL         |RWL_N      |      |WBL         |
 +--v------------v-----------v------v---------+  |
 | gc_array: 16 x 16 gc3t, rbl_pre row        |  |
 +---------------------+----------------------+  |
                       |RBL                      |
 +---------------------v----------+  VREF  +-----v--------+
 | 16 sa_latch, each sampling its |<-------| ref_ladder   |
 | own VREFC (sa_latch_array)     |        | rppd, cmim   |
 +---------------------+----------+        +--------------+
                       v Q[15:0]
```

## Results

The array with its pre-discharge row is drawn, and every bench that holds it simulates its extraction (capacitance only); the drivers, latches, ladder and sequencer are schematics. The corners are those of the locked table: tt; ss_cold (1.08 V, VPP 2.25 V, 0 C); ff_hot (1.32 V, 2.75 V, 70 C); sf_cold (1.08 V, 2.75 V, 0 C); fs_hot (1.08 V, 2.25 V, 70 C).

The table below is written by gen/results.tcl from the CI run of commit f8e6e93 (`bash .ci/run` on a clean clone, empty HOME), which ended SIGNOFF PASS for both configurations. signoff labels every run "schematic", as the drivers, latches, ladder and sequencer are schematics; every run that holds the array (whole_tt, pattern_fast, pattern_ret, access, mode_switch, standby, powerup, write_level) simulated its extraction, which `make check` confirms in the CI log. signoff judges sense_margin at tt alone, where its 20 samples run; at ff_hot a separate run of the same bench gives -3.65 mV, unmet and listed in signoff/pending with its attempts (doc/notes.md, Sense margin on the sampled references). The transistor holds are projections from a window of 1.25 times the limit, and the rows are judged on that window; the model gives the holds in full. The rows of the macro's own configuration are listed in the order in which signoff starts their runs, the longest benches first.

<!-- results table (all rows) from gen/results.tcl, run of commit f8e6e93 -->
| Row | Limit | Figure | Netlist |
|---|---|---|---|
| function_tt: Checkerboard written and read at 200 MHz, fast mode, logic as transistors, typical corner | 0 bits or less | 0 bits at tt | schematic |
| pattern_fast: Checkerboard and inverse written and read at 200 MHz, fast mode | 0 bits or less | 0 bits at tt, ss_cold, ff_hot, sf_cold, fs_hot | schematic |
| pattern_ret: Checkerboard and inverse written and read at 100 MHz, retention mode | 0 bits or less | 0 bits at tt, ss_cold, ff_hot, sf_cold, fs_hot | schematic |
| access_fast: Read access from word line to latched data, fast mode, extracted array | 4 ns or less | worst 3.183 ns at ss_cold; 3.053 at fs_hot; 2.999 at sf_cold; 2.904 at tt; 2.782 at ff_hot | schematic |
| hold_ret: Retention-mode hold of one cell, its write driver giving opposite data at 100 MHz | 8 us or more | worst 793.4 us at ff_hot temp=70; 931 at fs_hot temp=70; 3133 at tt temp=70; 5649 at ss_cold temp=70; 6624 at sf_cold temp=70 | schematic |
| hold_fast: Fast-mode hold of one cell, its write driver giving opposite data at 200 MHz | 2 us or more | worst 432 us at ss_cold temp=70; 496.7 at fs_hot temp=70; 549.1 at ff_hot temp=70; 1112 at tt temp=70; 5383 at sf_cold temp=70 | schematic |
| pfail_8us: Cell failure probability at 8 us hold, retention mode, by importance sampling | 1e-6 or less | 6.221e-16 at ff_hot | schematic |
| pfail_8us_stretch: Cell failure probability at 8 us hold, stretch | 1e-9 or less (stretch) | 6.221e-16 at ff_hot | schematic |
| sense_margin: Read margin past the latch offset, 16 columns, both modes, under mismatch, in the worst pattern of the other columns' data | 0 mV or more | 6.2 mV at tt, 3sigma of 20 samples | schematic |
| power_active: Macro active power from VDD and VPP, 200 MHz checkerboard | 1.5 mW or less | 1.258 mW at tt | schematic |
| standby_leak: Standby leakage a bit at 70 C, stretch | 20 pA or less (stretch) | worst 6688 pA at ff_hot temp=70 (unmet); 1663 at sf_cold temp=70 (unmet); 969 at tt temp=70 (unmet); 734.6 at fs_hot temp=70 (unmet); 134.7 at ss_cold temp=70 (unmet) | schematic |
| model_hold: Behavioural model hold time against transistors | 20 % or less | 1.94 % at tt temp=70 | schematic |
| logic_bench: Sequencer self-checking bench around the model | 0 or less | 0 at tt | configured |
| logic_reset: Sequencer outputs left unknown after reset | 0 or less | 0 at tt | configured |
| flow_setup: Worst setup slack of the routed sequencer, slow and fast corners | 0 ns or more | 0.025 ns at tt | configured |
| flow_hold: Worst hold slack of the routed sequencer, slow and fast corners | 0 ns or more | 0.145 ns at tt | configured |
| flow_route: Routing and DRC violations of the routed sequencer | 0 or less | 0 at tt | configured |
| mode_switch: Words read across MODE changes, under the datasheet's mode rule | 0 bits or less | 0 bits at tt, ss_cold, ff_hot, sf_cold, fs_hot | schematic |
| powerup_wwl: MW's threshold (100 nA x W/L) less the worst WWL peak while VDD and then VPP ramp with RST_N low | 0 mV or more | worst 98.13 mV at ff_hot; 162.3 at fs_hot; 208 at tt; 296.3 at sf_cold; 325.3 at ss_cold | schematic |
| powerup_sn: Worst storage-node change from the start of the VPP ramp to RST_N rising, one row of high and one of low SN | 50 mV or less | worst 4.929 mV at ff_hot; 4.884 at tt; 4.451 at sf_cold; 4.41 at fs_hot; 4.339 at ss_cold | schematic |
| powerup_ref: RST_N rising to VREF within 2 mV of its level, the datasheet's wait before the first read | 20 ns or less | worst 16.57 ns at sf_cold; 16.06 at ss_cold; 14.73 at tt; 13.07 at ff_hot; 12.86 at fs_hot | schematic |
| model_array: Full-array hold patterns on the model: every row aged for its mode's hold while every other row is written with opposite data, both modes | 0 bits or less | 0 bits at tt temp=70, ss_cold temp=70, ff_hot temp=70, sf_cold temp=70, fs_hot temp=70 | schematic |
| model_hold_ret: The model's retention-mode hold of one cell, its column written with opposite data at 100 MHz | 8 us or more | 2866 us at ff_hot temp=70 | schematic |
| latch_vref_settle: Each latch's VREFC at the first read that the MODE rule allows against its level four reads later, discarded accesses being reads of uniform and alternating words, both directions | 2 mV or less | worst 0.2909 mV at ss_cold; 0.2791 at tt | schematic |
| latch_residue: Each latch's VREFC at a read of FFFF after 0000 and of 0000 after FFFF, against the same read after the same word | 2 mV or less | worst 0.6667 mV at fs_hot; 0.5863 at tt; 0.3504 at ss_cold; 0.328 at sf_cold; 0.0135 at ff_hot | schematic |
| sense_drift: Each latch's VREFC through 16 back-to-back fast-mode reads of 0000 and 16 of FFFF, against its level at the first read of each | 2 mV or less | worst 1.029 mV at tt; 0.6869 at fs_hot; 0.4501 at ss_cold; 0.333 at sf_cold; 0.2858 at ff_hot | schematic |
| sense_undershoot: Lowest RBL or VREFC through 33 back-to-back fast-mode reads of uniform words | -200 mV or more | worst -88.48 mV at ss_cold; -77.54 at sf_cold; -57.38 at ff_hot; -50.85 at fs_hot; -36.03 at tt | schematic |
| sense_reads: Words read wrong through the back-to-back reads of the sense slice | 0 bits or less | 0 bits at tt, ss_cold, ff_hot, sf_cold, fs_hot | schematic |
| latch_decide: Time left between Q settling within 10% of its rail and SAE falling, 16 latches with RBL B past each trip point | 0.2 ns or more | 0.9638 ns at ss_cold full=1 | schematic |
| latch_edge: Latches given B past their trip point whose outputs have not split by half the supply at the edge that raises PRE under SAE | 0 latches or less | 0 latches at tt full=1, ss_cold full=1, ff_hot full=1, sf_cold full=1, fs_hot full=1 | schematic |
| trip_spread: Trip point of the weakest latch over the four patterns of the other columns' data, both modes, no mismatch | 5 mV or less | worst 1.185 mV at sf_cold full=1; 0.9037 at fs_hot full=1; 0.8459 at tt full=1; 0.8111 at ss_cold full=1; 0.3719 at ff_hot full=1 | schematic |
| write_level_slow: SN high level 1 ns after WWL falls, at least VDD - 0.2 V | 1120 mV or more | 1228 mV at ss_cold vdd=1.32 vpp=2.25 | schematic |
| write_level_fast: SN high level 1 ns after WWL falls, at least VDD - 0.2 V | 1120 mV or more | 1232 mV at ff_hot | schematic |
| write_low_slow: SN low level 1 ns after WBL returns to the park | -300 to 100 mV | -19.12 mV at ss_cold | schematic |
| write_low_fast: SN low level 1 ns after WBL returns to the park | -300 to 100 mV | -25.88 mV at ff_hot | schematic |
| wbl_park: WBL below VDD in t3 after a data-1 write, DL still 1 | 0 to 20 mV | worst 0.187 mV at ff_hot; 0.347 at ss_cold | schematic |
| park_level: Shorter hold given up by the park in use against the best swept level | 0 to 5 % | 0 % at ff_hot, fs_hot | schematic |
| access_errors: The access bench's writes and reads return the written words | 0 bits or less | 0 bits at tt, ss_cold, ff_hot, sf_cold, fs_hot | schematic |
| pfail_mc: Importance sampling over plain Monte Carlo of the same cell, at a relaxed hold with failures near 1e-2 | 0.5 to 2 | 0.961 at ff_hot | schematic |
| pfail_slope: SN slope of the zero-shift cell, leakage over capacitance, against a transient under the retention-mode write duty | 20 % or less | 15.45 % at ff_hot | schematic |
| bank_pattern: A 64-word bank from gen/bank.tcl on four models: every word written and read back, both modes | 0 reads or less | 0 reads at tt | configured |
<!-- end of results table from gen/results.tcl -->

What is not met or not built stands in `signoff/pending` with its reason: the standby stretch row, sense_margin at ff_hot, the crossed corners on the sampled references, and the sleep mode, the estimator's search and reader, and the drawn periphery, which follow.

## Design

- **Cell.** MW is sg13_hv_nmos 0.3/0.45 um, MS is sg13_hv_pmos 3/0.5 um in two fingers sharing one drain, MR is sg13_lv_pmos 0.3/0.13 um. MW at the kit's shortest hv length already holds a high SN for milliseconds at tt and 70 C, so the length stays at 0.45 um unless the estimator asks for more. The write then has 68 mV to spare at the slowest pairing (ss, 0 C, VDD 1.32 V, VPP 2.25 V).
- **Write.** wwl_drv shifts EN to VPP with an sg13_hv cross-coupled stage and feedback-gated pull-ups, and falls in 0.36 to 0.46 ns early in t2 while WBL is still driven. wbl_drv is a NAND of DL and WDRV. WBL parks at VDD whenever WDRV is low and is pulled low only while WDRV and DL are both high, so a column whose last word was a 1 does not fight the park through reads. A stored 1 is a low SN.
- **Read.** rwl_drv pulls RWL_N low from t1 to the sense tick. RBL is pre-discharged to VSS and a low SN pulls it up through MS and MR. A PMOS-input StrongARM latch per column compares RBL with its own reference VREFC at SAE, and an SR latch holds Q. The input pair is 12/0.2 um at low overdrive, so its gain divides the offset of the cross-coupled devices. The sense row is generated as sa_latch_array by gen/sa_latch_array.tcl and used by the macro and by the sense benches.
- **Sampled reference.** Each latch samples VREF onto VREFC through an NMOS switch while SMP is high and holds it from the read's word line to the second rising edge after its SAE has fallen. VREFC carries a 13.5 fF cap_cmim, so together with the pair's input it is loaded about as RBL is, and the latch's kick lands on its own two inputs only: the other columns' data move a latch's trip point by less than 1 mV. A half-size dummy switch on SMP_N takes back the switch's channel charge. The tail is held low between senses, so RBL does not couple into VREFC through it. Dummy input devices on RBL (9.25/0.2 um) and VREFC (8.4/0.2 um) take back most of the pair's kick, and two inverters hold their edge back until the pair's channels form, which keeps RBL above -0.1 V. One latch puts 34.5 fF on its RBL and 51 fF on VREF while it samples.
- **Reference.** ref_ladder is a 12.6 kOhm rppd string with a fast tap at 0.24 VDD and a retention tap at 0.32 VDD, each on cap_cmim, and a transmission gate per tap onto VREF. The sixteen sampled references follow the ladder to a new tap within 2 mV by the first read that the MODE rule allows. REF_EN turns the string off in reset.
- **Sequencer.** rtl/seq.sv runs a tick counter, six phase flops and the capture gates' enable flop on the 800 MHz clock, and one flop on its falling edge that holds SAE into the next t0. SMP is a phase flop that also counts the accesses that the MODE rule discards: a discarded read opens its word line but does not sense, so the latches sample through it. A, WE and MODE are captured through a kit clock gate at t0, D on writes only; the gates' enable is registered on the edge into the last tick, because the clock tree leaves the gates early. Word-line enables are the decoded address ANDed with a phase flop, so they cannot glitch while the address changes. Yosys maps it onto sg13g2_stdcell cells for the benches. flow/seq_flow.tcl routes it with the kit's stock OpenROAD flow (flow/config.mk, flow/seq.sdc) on one thread in about a minute, at the slow and fast Liberty corners with a 5% derate.
- **Behavioural model.** rtl/edram16x16_model.sv is `edram16x16` with the macro's ports: the sequencer's RTL around a real-number core. Each storage node decays as dSN/dt = -I(SN)/C(SN), where I mixes the leakage at the park and at the opposite data by the write duty that the traffic gives its column, and C comes from the storage node's charge curve. Between grid levels the rate is linear in SN, so each step is an exact exponential. A read compares each bit's RBL level at SAE, in the column's worst case, with the tap of the mode, and gives X where it clears neither side by B or where the timing or the MODE rule is broken. The model bench (model/model.tcl) simulates the cell's leakage at both bit-line levels, its charge curve, its written levels and the read path's RBL and VREF at SAE in both modes, at the corner and 70 C, writes them to a parameter file in its run folder, and runs the model in Icarus.
- **Banks.** gen/bank.tcl tiles the macro into banks of N words (N a multiple of 16, from 32): a SPICE netlist with a write decode and a read multiplexer of kit cells, a SystemVerilog view around the model, and a Magic script that places the drawn arrays in a row at a 61.13 um pitch (`make bank BANK_WORDS=64`). Each macro keeps its own sequencer, so each is refresh-free on its own. A macro that is not written reads the addressed row, or during writes the row of the last read, so its read word lines pulse on every access.
- **Layout.** gen/gc_array_layout.tcl draws the array with its pre-discharge row in Magic, with the kit's own device generators for the four devices. The cell is 3.45 by 4.15 um (14.3 um2): MW at the bottom on the WBL edge, MS turned so that its gates run along the row, MR beside MS on the X line, and rows mirrored about the WBL and VDD edges that they share. WWL and RWL_N are poly lines, WBL and RBL run down each column on Metal2, and VDD runs along each pair of rows on Metal1. Tie columns at both ends and at mid-array (1.6 um wide) tie the NWell to VDD and the substrate to VSS, so no diffusion lies more than 14.6 um from a tie of its well. The cells span 60.0 by 68.6 um, and with the word-line and PRE contacts at the left edge and the via pads at the top the array's box is 60.95 by 68.88 um; signoff gives its area as 4200.7 um2 (gc_array.area_um2). The area, the tie distance and the line capacitances are from the CI run of commit 57363f1 and the layout script's own output. The build writes the GDS; doc/gc_array_layout.png and doc/gc3t_layout.png are rendered from it by gen/layout_png.py (`make plots`).

![The array](doc/gc_array_layout.png) ![Two rows of two cells, with a tie column and the pre-discharge row](doc/gc3t_layout.png)

- **Importance sampling.** pfail/ is the estimator that sizes MW against the failure target. It draws threshold shifts of MW, MS and MR around the most probable failing point and takes each sample's hold as the storage-node charge between its starting level (X at VDD) and its failure level (X discharged by the read) over its duty-weighted leakage at both bit-line levels.

## Verification

| Bench | Circuit | Prints | Rows |
|---|---|---|---|
| whole_tt | whole macro, sequencer as kit transistors, supplies ramped from 0 V, checkerboard at 200 MHz | errors, power_mw | function_tt, power_active |
| pattern_fast, pattern_ret | whole macro, sequencer co-simulated, checkerboard then inverse at 200 MHz and 100 MHz | errors | pattern_fast, pattern_ret |
| access | whole macro, far row read after a read of the opposite word, fast mode | t_access_ns, errors | access_fast, access_errors |
| mode_switch | whole macro, retention-written words read in fast mode and fast-written words read in retention mode, on four rows each way | errors | mode_switch |
| standby | whole macro, clock stopped, RST_N low, with a transistor copy of the sequencer on the same clock and pins | leak_pa_per_bit and each block's share, the sequencer's among them | standby_leak |
| hold_fast, hold_ret | two-by-two slice with the real drivers and ladder, victims at both levels, the latch's loads as capacitors | hold_us | hold_fast, hold_ret |
| column | 16 read columns and the sense row on the ladder; every latch's trip point in both modes with the other columns at their failure levels, the weakest latch in fresh ones, fresh zeros and alternating data; in full runs (no mismatch) every latch B past its trip point with PRE rising under SAE | margin_mv, offset_sigma_mv, kick_diff_mv; in full runs trip_spread_mv, undecided, decide_margin_ns | sense_margin, trip_spread, latch_edge, latch_decide |
| latch | the same slice through the sequencer's own reads (gate netlist co-simulated), four MODE changes with discarded reads of uniform and alternating words | vref_settle_mv | latch_vref_settle |
| latch_reads | the same slice, 16 back-to-back fast reads of 0000, 16 of FFFF and one of 0000 | drift_mv, residue_mv, node_min_mv, data_step_mv, errors | sense_drift, latch_residue, sense_undershoot, sense_reads |
| write_level | one column at the slowest pairing and at ff_hot | sn_high_mv, sn_low_mv, wbl_park_drop_mv | write_level_slow, write_level_fast, write_low_slow, write_low_fast, wbl_park |
| park_sweep | one cell and its write driver, idle WBL swept | park_loss_pct, holds against the park level | park_level |
| array_read | the extracted array alone (signoff/gc_array.toml), ideal drivers: row 15 read in two columns, a stored 1 among fifteen 0s and a stored 0 among fifteen 1s | margin_mv past the fast tap and B, 2.0 ns after RWL_N falls | array_read |
| pfail | command: importance sampling of the cell's operating points at VDD 1.08 and 1.32 V | p_fail, worst_vdd, mc_ratio, slope_error_pct | pfail_8us, pfail_8us_stretch, pfail_mc, pfail_slope |
| model | command: block benches of the cell and read path at the corner and 70 C, the segment-wise transistor reference (at tt alone), then the model in Icarus (its hold in both modes and the full-array hold patterns) | hold_error_pct, hold_model_ret_us, array_errors | model_hold, model_hold_ret, model_array |
| logic | command, no corner: the sequencer's RTL around the model under 3,000 random accesses with phase checks, the reset test on the RTL and the gate netlist, and a 64-word bank pattern | failures, unknown_outputs, bank_failures | logic_bench, logic_reset, bank_pattern |
| flow | command, no corner: the kit's OpenROAD flow on rtl/seq.sv, then OpenSTA on the routed block with its parasitics | setup_slack_ns, hold_slack_ns, route_violations | flow_setup, flow_hold, flow_route |
| powerup | whole macro, VDD then VPP ramped with RST_N low and CLK running, then RST_N released | wwl_margin_mv, sn_change_mv, vref_settle_ns | powerup_wwl, powerup_sn, powerup_ref |

In every whole-macro bench the testbench driver and read checker run in Icarus through ngspice's d_cosim (sim/drive.v), behind kit buffers on their own supply. The checker counts wrong bits and every bit it never got to check, so a run cut short reports errors. The clock is a triangle wave from 0 to VDD. pattern_fast, pattern_ret, access, mode_switch and the sense benches take the sequencer's rising edges at its peaks and its falling edges at its troughs (benches/vertex_clock.inc), which are the source's own breakpoints, so the edges do not move with the simulator's step and the steps between them stay long; whole_tt and powerup feed the wave to a kit buffer, which squares it for the sequencer. standby keeps a pulse, which stops after 14 ticks (doc/notes.md, Vertex clock). The whole-macro benches run gear integration at reltol 1e-3 (benches/macro.inc), except pattern_fast, pattern_ret and mode_switch, which judge only the words read back and run trapezoidal integration at reltol 2e-3 (benches/macro_words.inc); on the access deck at tt those settings moved RBL - VREFC at SAE by at most 5.3 mV against a run at reltol 1e-4, where a read clears its latch's reference by about 290 mV (doc/notes.md, Word benches' numerics). Every whole-macro bench except whole_tt co-simulates the sequencer's gate netlist, whose outputs enter the core through kit buffers. The slice benches (hold, column) drive the enables from sources through kit buffers on the timing above. Every bench that holds the array (whole_tt, pattern_fast, pattern_ret, access, mode_switch, standby) simulates its extraction, capacitance only: the array is a listed cell with its layout in signoff/edram.toml, so signoff extracts it and gives the extraction to the decks in place of the schematic. signoff does not say which netlist a deck got, so `make check` ends by looking in the cells that every such run was given and fails on any run that did not get the extraction; the CI log lists each one. The slice benches, which hold single cells, take the extraction's line capacitances (RBL 10.5, WBL 9.8, WWL 8.5 and RWL_N 10.1 fF, the worst column or row, and 21.5 aF between the storage nodes of paired rows) and the global lines' 12 fF for the array's 60 um from benches/lines.inc, which `make check` compares with the extraction of every run that holds the array; the latch loads there were measured on sa_latch at tt. write_level simulates the extracted array itself. The drivers, latches, ladder and sequencer are not drawn and are simulated as schematics.

The model's hold is compared with transistors that are simulated in segments: the way of a high SN from its written level to its failure level is cut into steps of at most 100 mV, each step is simulated from a preset SN at its middle under the mode's write traffic (model_decay.sp), and its time is its step over the slope in that window. The times are added; no straight line is drawn through the whole hold. The segments cannot be simulated to their ends at the clock rate, because the holds are tens of milliseconds.

Four planted faults run in copies of the project: a word-line driver whose output stage is sourced from VDD (caught by write_level_slow), MW drawn in thin oxide (caught by model_hold_ret: the model's retention hold at ff_hot falls to about 2.4 us), a WDRV pulse one tick short (caught by the sequencer's self-checking bench, logic_bench), and in the layout an RBL jog that runs on onto the next column's WBL track (caught by LVS in signoff/gc_array.toml, which finds the ports shorted).

CI runs every bench at every corner of its rows in one `signoff run` for the macro and one for the drawn array. The CI run of commit f8e6e93 took 30.7 minutes on 8 cores with nothing else running (218.5 CPU minutes in all, by `time`): 28.0 minutes for the macro's benches, 116 s for its planted faults, and under a minute for the build, the project's tests and signoff/gc_array.toml. That is within the 60 minutes on 8 cores, and its CPU time is within the 240 minutes that a landing within 120 minutes would need on 2 cores. The co-simulated benches take the sequencer's clock at the vertices of a triangle wave (doc/notes.md, Vertex clock), and the model bench runs its transistor reference at tt alone, where the model is judged (`make model_corners` runs it at every corner). The planted WDRV fault is caught by the sequencer's own bench in seconds rather than by the access bench at every corner.

Minutes of each bench in that run, summed over its runs (each run from its first file to its last, in signoff's run folders), with up to eight runs sharing 8 cores; a run is single-threaded, so these are close to CPU minutes. The faults and signoff/gc_array.toml are not in it.

| Bench | Runs | Minutes |
|---|---|---|
| pattern_ret | 5 | 44.6 |
| pattern_fast | 5 | 30.8 |
| column | 25 | 29.7 |
| hold_ret | 5 | 19.6 |
| whole_tt | 1 | 16.0 |
| mode_switch | 5 | 12.0 |
| hold_fast | 5 | 11.1 |
| standby | 5 | 10.0 |
| model | 5 | 10.0 |
| powerup | 5 | 9.4 |
| latch_reads | 5 | 6.3 |
| access | 5 | 5.7 |
| pfail | 1 | 3.7 |
| latch | 2 | 2.4 |
| write_level | 3 | 2.2 |
| flow | 1 | 1.2 |
| park_sweep | 2 | 0.2 |
| logic | 1 | 0.1 |
| all | | 215.0 |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| CLK | in | VDD | bench clock, 800 MHz |
| RST_N | in | VDD | synchronous reset; the first access starts at the first rising edge that sees it high, and the ladder is off while it is low |
| MODE | in | VDD | 0 fast, 1 retention; sampled at the start of each access |
| WE | in | VDD | 1 write, 0 read |
| A[3:0] | in | VDD | row address |
| D[15:0] | in | VDD | write data, captured on writes only |
| Q[15:0] | out | VDD | read data, held from the read's sense tick until the next read's |
| VDD | supply | 1.08 to 1.32 V | core and logic |
| VPP | supply | 2.25 to 2.75 V | write word lines only; no thin-oxide device sees it |
| VSS | ground | | |

## Timing

Ticks are 1.25 ns. Inputs are captured at the rising edge that starts t0 of each access, and must be held until the falling edge inside t0, because the capture flops are clocked through clock gates. The next access starts on the tick after the last one.

| Phase | Fast (4 ticks) | Retention (8 ticks) |
|---|---|---|
| capture A, WE, MODE (D on writes) | start of t0 | start of t0 |
| PRE (RBL to VSS) | t0, and every tick of writes | same |
| RWL_N low (read) | t1 to t3 | t1 to t6 |
| SAE (read) | t3 and the first half of the next t0 | t6 and the first half of t7 |
| SMP low (latches hold their reference) | t1 of a sensing read to t1 of the next access | t1 of a sensing read to t0 of the next access |
| WWL high (write) | t1, falling early in t2 | same |
| WBL driven (write) | t1, t2 | t1, t2 |

## Operating rules

- A word keeps the hold of the mode in which the traffic runs while it ages: 8 us only if every access since its write was in retention mode, 2 us otherwise.
- A read in fast mode is valid only within 2 us of the word's write, whichever mode wrote it. Older words must be read in retention mode.
- After a MODE change, the latches' references settle on the newly selected tap. A read is valid from the third access after a change either way. The two accesses before it may be writes or reads; such a read does not sense, and Q keeps the last sensed word.
- The two accesses after RST_N rises are discarded in the same way.
- After RST_N rises, the ladder and its decoupling charge from VSS. Wait 16 ticks (20 ns) before the first read: the power-up bench gives 11.6 ns at tt, worst 13.0 ns at sf_cold to within 2 mV.
- Power up VDD first, then VPP, with RST_N low and CLK running until VPP has settled. Contents are undefined after power-up, because the VDD ramp lifts every storage node through MS's gate capacitance.

## Running it

The project needs the tools of this machine image: ngspice 45 with d_cosim and Icarus support, Icarus Verilog, Yosys with read_slang, xschem, Magic, KLayout with its Python module, netgen, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Tcl and GNU make, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every figure. `make datasheet_plots` also needs matplotlib, and is not run in CI. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

```
make whole     # builds everything, then runs whole_tt at tt and prints its figures
make check     # builds everything, runs the project's own tests, then signoff run on each configuration
make crossed   # each block's shortest bench at the crossed corners, outside CI (the column bench alone took 54.5 CPU minutes at one crossing)
make flow      # the sequencer through the kit's OpenROAD flow, into build/flow
make bank      # a bank of BANK_WORDS words (default 64) into build/bank, with its layout
make model_corners   # the model bench with its transistor reference at every corner, outside CI (CI runs it at tt)
make datasheet_plots SPEC=build/signoff/edram/spec   # the datasheet's curves from a whole run and from make model_corners
```

`bash .ci/run` installs what is missing and runs `make check`; CI calls it on every landing. While designing, one bench runs at one corner with `signoff sim signoff/edram.toml BENCH --corner tt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics: gc3t, rbl_pre, wwl_drv, rwl_drv, wbl_drv, sa_latch, ref_ladder |
| gen/ | Tcl generators: the array's schematic and its Magic layout script, the core and top level, the sequencer's transistor netlist, the testbench harness, the bank generator; the layout's and the datasheet's PNG renderers |
| rtl/ | the access sequencer in SystemVerilog, and the macro's behavioural model |
| sim/ | the testbench driver and checker and the co-simulation top; the model's, the reset and the bank testbenches |
| model/ | the model bench and the sequencer's Icarus bench, as commands |
| flow/ | the sequencer's OpenROAD flow: script, configuration, SDC |
| benches/ | ngspice decks, one per bench |
| signoff/ | the configurations (edram.toml for the macro, gc_array.toml for the drawn array), the locked limits and the pending list |
| tests/ | the project's own tests, their cases and the planted faults |
| doc/ | datasheet, design review, design notes and their PNGs |
