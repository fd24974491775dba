# Design notes

Each entry is a failure met while building the macro, with its cause and the fix. Figures name the run that gave them.

## Cell

- **High storage node short of its write level.** The first-cut cell (MW 0.3/1.0 um, MS 0.6/0.5 um) wrote a high SN to 976 mV at ss, 0 C, VDD 1.32 V and VPP 2.25 V, against 1120 mV. The word line's fall couples about 0.3 V through MW's overlap onto only 0.9 fF of high-SN capacitance. MS was widened to 3 um in two fingers sharing one drain (X stays small) and MW shortened to 0.8 um. The same point then gave 1124.5 mV (`signoff sim signoff/edram.toml write_level --corner ss_cold --at vdd=1.32 --at vpp=2.25`).
- **MW's length does not set the hold.** At tt and 70 C, MW alone leaks 395 fA at L = 0.45 um, 54 fA at 0.8 um and 52 fA at 1.0 um. With 3.4 fF on SN this is a hold of milliseconds at any legal length. The first cut took the longest length that the write allowed (0.8 um), which met write_level_slow by only 4.5 mV. MW now follows the specification's procedure: the shortest length that meets the hold at the typical corner, lengthened only where importance sampling misses 1e-6 at ff_hot. The lengths tried are in the table below.
- **The park sat at the wrong level.** The first cut parked WBL at VSS, but park_sweep at ff_hot and 70 C gives a shorter retention hold of 466 us at VSS against 1864 us at VDD, with MW at 0.45 um (commit 1b9a5cd). A raised WBL turns MW's gate-source voltage negative for a high SN. wbl_drv is now a NAND of DL and WDRV, so WBL parks at VDD whenever WDRV is low and is pulled low only during a data-1 write. A pull-down gated by DL alone would have fought the park in every column whose last word was a 1, because DL holds the last written word through reads.

### MW length

| L (um) | write_level_slow (mV) | write_level_fast (mV) | shorter retention hold at ff_hot, 70 C | p_fail at 8 us |
|---|---|---|---|---|
| 0.8 | 1124.5 | 1168.1 | 2683 us (hold_ret, park at VSS, extrapolated) | not run |
| 0.45 | 1187.9 | 1202.0 | 1864 us (park_sweep, park at VDD) | below 6.2e-16, the 8-sigma bound |

The 0.8 um figures are from the CI run of commit df0b75e. The 0.45 um write levels are from `signoff sim signoff/edram.toml write_level --corner ss_cold --at vdd=1.32 --at vpp=2.25` and `--corner ff_hot` on commit 5eb7c86, and the hold from `signoff sim signoff/edram.toml park_sweep --corner ff_hot` on commit 1b9a5cd. The estimator (`signoff sim signoff/edram.toml pfail --corner ff_hot`, commit 55e8909) finds no failing point within 8 sigma. Along its steepest direction the hold is still 99 us at 8 sigma and 20.5 us at 12 sigma, so a failure needs about 14 sigma of MW, and 0.45 um stands.

- **The last fifth of the hold window is set by X, not by leakage.** After a high write, X is kicked about 0.27 V above VDD and relaxes, pulling SN down by about 30 mV. The extrapolated holds therefore read short, which is the safe side.

- **hold_ret stopped at sf_cold.** In the CI run of commit df0b75e (park at VSS), hold_ret at sf_cold and 70 C ended at 1.99 us with "Timestep too small", and an earlier run of the same deck had printed 1000 us from the truncated waveform. The window always stopped at a rising edge of WDRV and WWL_EN1 after the step had grown to several ns across the idle ticks, and the step after that edge then failed to converge at every size. The stop moved with reltol and with the sources, but not with trtol (10, 7, 14 and 20 were tried), the Newton limit or a 100 ns step cap. The node that ngspice named (the PRE buffer's inner node) is only the first free node in its list. The window now caps the step at 1 ns, which ran the same deck through 10 us with no extra CPU. The cap is an empirical fix.
- **Failure-level reads started from the wrong SN.** The operating point with the preset SN failed at about one preset in four, and ngspice's fallback dropped the presets (the old sf_cold fresh read gave 31 mV on RBL for a stored 1). Nodes left to their leakage balance were the cause: SN of the rest of rows 0 and 1, and X of the high-SN cells. Every storage node is now preset, and a read that does not start from its presets stops the bench.
- **A truncated window printed a hold.** The hold measure (benches/hold_measure.inc) now compares the time reached with the time asked and exits 1 with no hold, and a project test feeds it a truncated window.
- **The low SN sets hold_ret at four corners.** In `signoff sim signoff/edram.toml hold_ret --corner C --at temp=70` runs of commit fd47d68, its slow rise at the end of the window, extended as a straight line, gives the shorter hold (814 us at ff_hot). The estimator shows that the low SN settles near 687 mV at ff_hot, below its 826 mV failure level, so the projection is short on the safe side.
- **Hold benches' cost.** hold_fast and hold_ret now share benches/hold.inc, and the five corners of each cost 719 and 1419 CPU s on commit fd47d68 against 805 and 1651 on commit acf4a8e. A window of 1.0 times the limit or reltol 2e-3 would cut 13 to 20% of the window but move the shorter hold by 6 to 7%, so neither was taken.

## Importance sampling

- **Method.** pfail draws MW, MS and MR threshold shifts around the most probable failing point, found by steepest descent and a few refinement steps. Each sample is a DC sweep of SN at both bit-line levels plus a charge ramp. The hold is the charge from the X-at-VDD start to the X-discharged failure level over the duty-weighted leakage (25% opposite data, 75% park in retention mode).
- **Write operating point failed at 1.08 V.** The floating storage nodes made gmin and source stepping fail. The write deck now presets every SN with `.ic`.
- **Read current read with the wrong sign.** ngspice gives the current into RBL's holding source as positive. The first cut negated it and found no failure-level crossing.
- **Slope measure out of its interval.** The window ended at the transient's stop time. The transient now runs 50 ns past the window.
- **Slope resolution.** ngspice keeps a measure to 7 digits and echo prints 6, so the SN drop is formed inside ngspice and printed in uV.
- **Slope 16% above the transient.** X tracks SN through its own DC level (gain about 0.77) and couples back through MS's gate-drain capacitance, which explains about 9 points of the gap. The estimator errs on the short, safe side.

## Drivers

- **Word line fell too late.** The first wwl_drv (a ratioed shifter and three inverters) began to fall 0.9 ns after EN at tt, leaving about 0.1 ns before WBL parked. Node A rose through the weak keeper. Feedback-gated pull-ups were added and the output stage is now driven from A directly: rise delay 0.56 to 0.31 ns, fall delay 0.72 to 0.63 ns at tt.
- **A slower fall does not help SN here.** Output NMOS of 0.3, 0.45 and 0.7 um gave falls of 0.49, 0.35 and 0.24 ns and an SN drop of 91.5, 91.5 and 91.4 mV at tt. The drop is overlap coupling after MW turns off. The fall is kept at 0.36 to 0.46 ns across corners to protect the park margin at ss_cold.

## Sense

- **Every stored 0 read as 1.** The latch's tail kicked RBL by about 90 mV and VREF, on 0.4 pF, by only 51 mV, a systematic -40 mV offset. Dummy input devices with source and drain on SAE_N now cancel most of the kick, and the VREF and tap capacitors were reduced to 0.09 pF and 0.1 pF.
- **VREF drifted during back-to-back reads.** VREF sat 12 mV under its idle level from kick charge leaking through the ladder. The dummies cut this to about 2.5 mV.
- **Column calibration missed by 30 mV.** A line fitted over a spread of SN levels placed the failure levels about 30 mV off, because RBL moves 4 to 5 mV per mV of SN. Each cell's failure level now comes from two reads of that cell.

Unless a bullet says otherwise, the latch figures below come from `signoff sim signoff/edram.toml latch` and `column` runs at tt, ss_cold and fs_hot on commit e97c3aa (the latch work before its merge), two samples for latch and 20 for column.

- **Latch offset came from kick timing, not the input pair.** A run that shifted one device per latch by 20 mV showed that the clock inverter's 0.5u NMOS moved the trip by 0.3 to 1.3 mV per mV, because each latch kicks its own RBL at its own clock edge while VREF carries the average of 16. A five-times input pair made the spread worse (14.5 mV against 11 mV), since a bigger pair kicks harder. MCN went to 2u, the reset devices to 0.4 um long, the pair to 12u/0.2u (three times the first cut's area) and the cross-coupled PMOS to 4u/0.2u.
- **Trip points off centre.** With the RBL dummy at 8.4u they sat at +6 to +13 mV at tt and fs_hot. At 8.1u they sat near 0 to +5 mV. The trip moves about 30 mV per um of dummy width, so this trim is fragile: the extraction's lighter RBL (10.5 fF of wire against the 12.5 fF estimate) moved them to +7 to +9 mV at tt and fs_hot, and the dummy is now 7.95u (attempts 7 to 9 below).
- **Q settled after SAE fell.** The SR latch's 0.3u set devices and 1u series pull-ups took about 0.58 ns from the outputs' half swing to Q at 90% at ss_cold. They are now 1u and 2u. Even so, the latch bench left only 0.11 to 0.16 ns before SAE fell at ss_cold, against 0.2 ns, because a latch with a few mV of overdrive left after its static offset decides slowly. The sequencer now holds SAE to the falling clock edge inside the next t0 (one negative-edge flop), where PRE already holds RBL low and the SR latch holds Q.
- **VREF missed its settled level at the first permitted read.** It was 23 mV (tt) and 28 mV (ss_cold) off, because the larger dummies' kick recovered through the 42 kOhm ladder. At 15 kOhm it still missed by 3.3 mV at ss_cold. The string is now 12.6 kOhm (96 uA at tt, about 81 uW more), which leaves 0.64 mV (tt) and 1.45 mV (ss_cold) against 2 mV, and the mode rule stays as it was.
- **The column calibration diverged.** It is replaced by a trip search that stops with an error after 12 reads, and its margin and figure arithmetic have known-answer tests (tests/cases/sense_figures.sp).
- **A stalled analysis printed a margin.** One read stopped on a time step too small and the bench went on with stale data. Every analysis now checks that it reached its stop time. The resistors in front of the kit buffers are removed, because they left a node so small that the step collapsed on it, and steps are capped at 50 ps.
- **The latch still missed two of its budgets.** Its offset at tt is 7.1 to 7.3 mV at one sigma against 6 mV, and kick_diff_mv is 32 to 46 mV against 10 mV (the first cut gave 35 mV). sense_margin, which counts both, is met.

### Sense margin attempts

The row sense_margin (3-sigma margin past the latch offset, 20 samples, tt, ss_cold and fs_hot) was missed by the first cut. Each attempt was run with `signoff sim signoff/edram.toml column --corner C --samples N`.

| Attempt | Change | Samples | 3-sigma margin |
|---|---|---|---|
| 1 | input pair 2u/0.4u, cross-coupled pair 1.5u/0.2u and 2u/0.3u, tail 4u, dummies 1.4u/0.4u; eight transients a sample | 20 | -20.4 mV at tt (errors 0 to 2 a sample) |
| 2 | offset search stepping from each cell's latest read | 3 | -9.6 mV at tt |
| 3 | column bench cut to two transients a sample; RBL-side dummy 1.4u to 2u | 20 | every sample negative at tt (-61.8 to -30.7 mV) |
| 4 | RBL-side dummy at 1.5u | 20 | -8.2 mV at tt |
| 5 | latch resized (pair 12u/0.2u, dummies 8.4u/0.2u), ladder 12.6 kOhm, column bench rebuilt around a trip search | 20 | tt: no figure (1 of 20 runs stalled; the 19 good ones gave +1.0 mV); ss_cold +8.6 mV; fs_hot: no figure (2 of 20 stalled; the 18 good ones gave -0.4 mV) |
| 6 | RBL dummy 8.1u; no resistor before the kit buffers, steps capped at 50 ps | 20 | tt +7.0 mV, ss_cold +6.6 mV, fs_hot +8.1 mV |
| 7 | the column bench takes the drawn array's extracted loads (RBL 10.5 fF, RWL_N 10.1 fF, VREF 12 fF); dummy still 8.1u | 20 | tt -0.4 mV, ss_cold +11.2 mV, fs_hot +4.4 mV (CI run of commit 67a0f15); every sample positive, but the trip points sat at +7.3 and +8.8 mV on average at tt |
| 8 | RBL dummy 7.8u and 8.4u, tt only | 4 | +4.2 mV at 7.8u (trip points near -2 and 0 mV), -6.1 mV at 8.4u (+15 to +17 mV): 30 mV per um, as before |
| 9 | RBL dummy 7.95u, chosen from attempt 7's trip points of all 32 latches of every sample, shifted by 30 mV per um, to even out the three corners | 20 | tt +5.0 mV, ss_cold +6.5 mV, fs_hot +8.1 mV, the same in the CI run of commit 57363f1 |

Attempts 1 to 4 used the first-cut column bench, whose offset estimate and calibration were later found unreliable (its calibration printed -25600 mV at ss_cold in the CI run of commit df0b75e). Attempts 5 and 6 were run on the latch branch before it was merged (commit e97c3aa), and attempts 8 and 9 on commit 67a0f15 with only the dummy changed. The latch bench at 7.95u gives latch_decide 0.64 ns at ss_cold and latch_vref_settle 1.72 mV at ss_cold. The offset budget B stays at 30 mV, so the fallback of a frozen larger B was not needed.

## Sampled references

The first version's latches shared one VREF node, and a latch's trip point moved with the other columns' data by 87 mV at tt. Each latch now samples VREF onto its own node VREFC through an NMOS switch while SMP is high, holds it through the read, and keeps its tail low between senses. The runs below are `signoff sim signoff/edram.toml BENCH --corner C` unless a bullet names a one-latch deck, which is a copy of the column bench's circuit for one column under /tmp, run by hand and not committed.

- **The trip point no longer follows the neighbours.** On the first cut of the sampled reference (column at tt with no mismatch, on the working tree after commit af81dc7) the weakest latch's trip point moved 0.5 mV over the four patterns of the other columns' data, against 87 mV before. The trip points sat at -33.7 mV (fast) and -26.6 mV (retention). The RBL dummy moves them about 29 mV per um (7.95u, 9u and 10u run side by side).
- **RBL kicked to -0.40 V.** With the dummies' source and drain on SAE_N, a read of a 0 pulled RBL to -0.40 V and VREFC to -0.08 V at tt (one-latch deck). SAE_N falls before the tail turns on, so the dummies' channels collapse first and drag both inputs, TAIL, P1 and P2 below VSS through the input pair. Two inverters now delay the dummies' edge (SAE_DN), and the same read gives -0.04 V. Without dummies it gave -0.11 V.
- **The switch left VREFC 7.5 mV low.** Its channel charge, as SMP falls, went onto VREFC (one-latch deck at tt). A half-size dummy switch on SMP_N, inside each latch, takes it back: 0.1 mV.
- **The reference drifted through back-to-back reads.** With SMP rising as SAE fell, latch_reads at tt gave a drift of 13.3 mV and a residue of the previous word of 4.1 mV (working tree after commit 978dc93). The latch takes about 1 ns to reset, and its VREFC comes back to the level it held before the read only when every inner node has. Sampling resumed while the kick was still on VREFC and shared it into the line. SMP now rises only at the second rising edge after SAE has fallen, and a read that follows at once keeps the reference held: 0.97 mV drift and 0.58 mV residue at tt.
- **The reference missed the first read after a change into retention mode.** With one discarded access into retention mode it was 11.2 to 11.5 mV off at tt (2 samples). With two it was still 5.9 mV off at ss_cold, because the discarded read's SAE kicked VREFC and the line again. A discarded read now opens its word line but does not sense, so the latches sample all through it, and the MODE rule discards two accesses in either direction: 0.36 mV at ss_cold (latch on the working tree after commit cd37823, dummy at 9.2u).
- **A read's own RBL shows on VREFC.** Through 16 reads of FFFF after 16 of 0000 at ss_cold (latch_reads, working tree after commit cd37823), each latch's VREFC at SAE sat 3.1 mV above its level in the reads of 0000, and stayed within 1.2 mV through the reads of FFFF. The step comes from the rising RBL through the input pair before SAE and is part of every trip point that the column bench measures. latch_reads prints it as data_step_mv and judges the drift through each run of one word.
- **Trip points across corners.** Without mismatch, in the 16-column bench, the trip points at 9.1u were (fast, retention): tt -4.6 and +3.8 mV, ss_cold -15.7 and -2.9, ff_hot +0.6 and +7.0, fs_hot -8.2 and -0.3, sf_cold -7.8 and +1.4. The fast mode's trip point sits lower because RBL still rises steeply at SAE, most at ss_cold, where the latch also decides slowest. The one-latch deck was run over a grid of the two dummies (8.4u to 11.4u) and the sampling capacitor (2 to 4 um square) at tt, ss_cold and ff_hot. Equal dummies leave about -12 mV, a larger VREFC dummy narrows the spread over corners to 12 mV but moves every trip point to about -25 mV, and a smaller capacitor widens it to 24 mV. Driving the dummies from TAIL through one inverter gave 23 to 25 mV, and a twice-as-wide clock inverter changed nothing. The dummies stay at 9.25u and 8.4u, with the capacitor 3 um square, which centres the range of 20 to 22 mV.
- **The column bench cost 9 s a read.** Of that, 3.3 s went to re-parsing the deck after each alterparam (working tree after commit 978dc93). The bench now writes row A through its write word line during the operating point and moves each cell by altering its bit line's source, so a read needs no reset.
- **A digital clock in the sense benches stepped Icarus backwards.** With a d_osc clock straight into the co-simulated sequencer, latch_reads printed "time reversal in Icarus Shim VPI" at 35 clock edges (working tree after commit 978dc93), which voids a run. The sense benches keep an analog clock, now taken at the vertices of a triangle wave (Vertex clock, below).

- **The whole macro's operating point stopped converging.** With the sampled references, whole_tt (sequencer as transistors) failed dynamic and true gmin stepping, source stepping and the transient operating point at tt. The first version's latch in the same netlist converged (an operating-point copy of the whole_tt deck at commit af81dc7, run by hand). Removing the tail reset or the sampling capacitor, or holding the sampling switch on, each alone did not help, nor did .nodeset of the sequencer's outputs at their reset levels, 200 gmin and source steps, or gmin at 1e-10. The co-simulated benches then failed the same way at sf_cold in a CI run of commit 6fa2e5f (pattern_fast and access), and holding SMP high before the first clock edge did not help there. Every whole-macro bench now starts from every node at 0 V (uic) with VDD and the testbench supply ramped over 0.2 to 1.2 ns and VPP over 1.2 to 2.2 ns, while RST_N is low, as the power-up bench does (benches/macro.inc). access gives the same 2.8978 ns at tt as from its operating point, and 3.010 ns with no error at sf_cold; standby converges at sf_cold (818 pA a bit at 70 C).

- **mode_switch ended before its checker.** With two discarded accesses into retention mode the program runs 10 ns longer, and in the CI run of commit eb53d00 mode_switch printed 131071 errors at every corner: DONE had not risen by 153 ns, so every bit counted as unchecked. The run is now 165 ns long (commit 42741e5), and gives 0 errors at tt (signoff sim on that commit); the other corners were not rerun.

### Sense margin on the sampled references

| Attempt | Change | Samples | 3-sigma margin |
|---|---|---|---|
| 10 | sampled reference, RBL dummy 9.2u, the weakest latch bounded in the three fresh patterns (working tree after commit cd37823) | 4 at ss_cold | +2.1 mV; one-sigma offset 2.4 to 3.0 mV, trip points -13.0 to -15.1 mV (fast) and -1.6 to -3.6 mV (retention) on average |
| 11 | RBL dummy 9.25u; a fresh-pattern bound placed again once when the neighbours move RBL (working tree after commit 0d5ffe1) | 2 at ff_hot | the two samples' worst margins were +11.3 and +7.0 mV (one-sigma offset 7.0 and 5.0 mV, larger than at ss_cold); two samples give no useful 3-sigma figure |
| 12 | the same design in the CI run of commit eb53d00 on a clean clone | 20 a corner | +6.2 mV at tt (worst sample +7.7 mV); the other corners had not finished when this was written |
| 13 | the same design at ff_hot, the corner that attempt 11 showed weakest (signoff sim on commit c6b1f91) | 20 at ff_hot | -3.65 mV (mean +7.80, sample sigma 3.82, one sample at -2.68 mV); unmet and listed in signoff/pending |

At ff_hot the one-sigma offset is about twice that at ss_cold, and the trip points' systematic range over the corners is about 24 mV, so B = 30 mV does not hold three sigma there. The architecture's fallback (B raised to at most 60 mV, set once from a separate run of 200 samples at the worst corner) was not taken: it needs that run and moves every hold and failure-probability bench, which did not fit this work.

Attempts 14 to 16 were made at the crossed corner ff_slowrc (ff, 1.32 V, 70 C, wcs passives), where the design of attempts 12 and 13 gave -1.20 mV over 20 samples (mean +9.09, sample sigma 3.43; commit 56e0b2a), with the same ff offset as at ff_hot. Each is `signoff sim signoff/crossed/crossed.toml column --corner ff_slowrc --samples 20` in a copy of commit 69f45b7 with sa_latch changed as listed, the three run side by side.

| Attempt | Change | Samples | 3-sigma margin |
|---|---|---|---|
| 14 | input pair 18u/0.3u in place of 12u/0.2u (2.25 times the area, the same W/L), both dummies scaled by the same area (13.875u and 12.6u at 0.3u) | 20 at ff_slowrc | +2.21 mV (mean +12.45, sample sigma 3.41, worst sample +2.44 mV); the full run's trip points were unmoved (margin 22.97 mV against 22.9), trip_spread 0.71 mV, latch_decide 1.42 ns. One sample first stopped on a time step too small in its RWL buffer; with rshunt (below) it gave +13.92 mV, which the figure includes |
| 15 | cross-coupled pmos 8u/0.4u in place of 4u/0.2u (four times the area, the same W/L) | 8 of 20 at ff_slowrc, then stopped | the eight margins were -16.3 to +0.2 mV and the one-sigma offsets 12.5 to 19.2 mV: the larger devices slowed regeneration and their load on P1 and P2 raised the offset |
| 16 | attempts 14 and 15 together | 8 of 20 at ff_slowrc, then stopped | margins -9.8 to +4.5 mV, one-sigma offsets 10.6 to 16.0 mV |

Attempt 14 was made in commit f326fe8 and taken out again. At ff_hot it gave +1.35 mV over 20 samples (mean +11.33, sample sigma 3.33; trip_spread 0.57 mV, latch_decide 1.42 ns) against -3.65 mV before, and at tt +9.9 mV over 19 samples. But the larger pair puts 78.2 fF on RBL and 89.2 fF on VREF while sampling (37.8 and 51.5 fF before, measured at tt and 27 C), and the CI run of commit 63e0d42 (with the ladder below; `bash .ci/run` on a clean clone, 62.9 minutes, 420 CPU minutes in the spec runs) failed power_active (1.572 mW against 1.5 at tt), sense_drift (2.17 mV against 2 at fs_hot) and sense_margin at tt (sample 10 stopped on a time step too small in the RWL buffer even with rshunt). The circuit is back to the 12u/0.2u pair and the 12.6 kOhm ladder; attempt 14's pair would need its loads cut before it can be taken.

- **A time step too small in the column bench.** With the larger pair, two of sixty column runs (a sample at ff_slowrc and one at tt) stopped at about 6.9 ns of a read on "Timestep too small" at the inner node of the RWL buffer of row A, and a run that stops gives no figure. With `.option rshunt=1e12` (1 TOhm from every node to ground) both samples ran through; capping the step at 50 ps did too and gave a margin within 0.01 mV of the rshunt run's, at 15% more time. rshunt did not stop the same failure at a tt sample in the CI run of commit 63e0d42, and left with attempt 14.
- **VREF settled too late after reset with the larger pair.** With attempt 14's latch, powerup (`signoff sim signoff/edram.toml powerup --corner C` in the copy of attempt 14) gave powerup_ref 21.3 ns at tt and 22.7 ns at ss_cold against the 20 ns that the datasheet asks before the first read (19.4 and 19.6 ns at fs_hot and ff_hot), and at sf_cold VREF had not settled 5 ns before the run's end: the sixteen sampling references, 89.2 fF each, load the selected tap with 1.4 pF behind the 12.6 kOhm string. A 6.3 kOhm string (every rppd 2 um wide in place of 1 um, the top switch and the tap gates twice as wide), which draws 192 uA in place of 96 at tt, gave powerup_ref 12.16 ns at tt and 13.80 ns at ss_cold (the same bench on commit a43b9d9 with that ladder). A string 1.5 times as wide gave 15.57 ns at tt, but at ss_cold its VREF had not settled 5 ns before the end of the run, so the wider string went into commit 63e0d42; it left with attempt 14.

- **A cheaper trip search.** The column bench's search aimed 10 to 20 mV past zero from a first read near -140 mV (tt) with a slope of -3, moved each level by 0.1 V at most and bisected brackets 30 to 50 mV wide; each sample took 19 to 22 reads at tt. It now takes -2 as its first slope (1.6 times the fast-mode slope for the retention-mode start), moves a level up to 0.25 V, aims 8 mV beyond its nearest read and at least 4 mV past zero, keeps the slope of the last two reads that differ by more than 5 mV, bisects in RBL - VREF by interpolating between the bracket's ends, and enters a bracket left wide by a far first read 8 mV from its end near zero. At tt (`signoff sim signoff/edram.toml column --corner tt --samples 2` on the column.sp of commit 4e90c40) the two samples took 17 and 21 reads (95 s each on a loaded machine, against 105 to 135 s before) with margins of +15.0 and +15.3 mV, and the full run 39 reads against 48, with trip_spread 0.85 mV, latch_decide 1.31 ns and no latch undecided. The reads are still bisections: each closes a bracket of 2 mV, and every latch's bracket must close before a job ends.

## Behavioural model

The model bench (`model`) simulates the cell and its read path at the corner and at 70 C, writes their figures to a parameter file, and runs rtl/edram16x16_model.sv in Icarus. Figures below are from the CI run of commit d1b7474 unless they name another run.

- **The transistor hold is tens of milliseconds, not a projection.** At tt and 70 C a high SN needs 16.2 ms (fast mode) and 25.8 ms (retention) to reach its failure level, in the segment-wise reference. The hold benches' projections (hundreds of us) are set by the low SN's slow rise extended as a straight line, which is far short. A straight line through the first segment's slope falls 17 to 31% short of the segment sum across the corners and modes, the case that C3 warned of.
- **The reference cannot run to the failure level at the clock rate.** Simulating 25 ms of traffic at 100 MHz would take hours. Each segment of at most 100 mV is therefore simulated from a preset SN at its middle for 25 (retention) or 50 (fast) accesses, and its time is its step over the slope in that window. In a trial at tt before the bench was committed, windows of 100 and 200 retention accesses gave the same slope within 0.5% at 1.15 V and at 0.55 V.
- **The model's read needs the column's worst case, not the cell alone.** RBL at SAE moves 4 to 5 mV per mV of SN near the tap, and the other cells of the column add their leakage and the charge of X. The read tables are taken with the column's worst background for each data, and a bit that clears neither side by B reads X.
- **An alter on a device model that a fault replaced stopped the parameter decks.** The write deck of the estimator alters MW's threshold by name, and a thin-oxide MW has another name. The model's zero-shift write leaves the alter out.
- **The decay stalled Icarus under heavy leakage.** With 2 mV steps, a leaky cell (the thin-oxide fault at ff_hot, near 1 nA) took over 3 minutes of the array pattern. Between two grid levels the rate is now taken as linear in SN, so each step is an exponential solved exactly; the fault's array run takes 45 s and the normal one 24 s, and the tt holds moved by 0.3%.
- **The reference scattered at ss_cold.** On commit 8d32bdd the model agreed within 5% at tt, ff_hot, sf_cold and fs_hot, but its hold was 22% (fast) and 16% (retention) longer than the segment sum at ss_cold. There a window's drop is only 2 to 6 uV, and neighbouring segments scattered by a factor of two (5.6 uV at 0.50 V between 2.7 and 5.2 uV). Windows four times longer left the gap at 27% and 18%. The transients with WBL held at VSS and at VDD matched the model's leakage over capacitance within 1.3% at 0.85 and 0.6 V, so the switching runs were at fault, not the model. At reltol 1e-5 the scatter shrank, and at 1e-6 the slopes fell in order and met the model's (3.9, 3.7, 3.5, 3.3 and 3.0 uV a 0.5 us window from 0.94 to 0.59 V), at 4.5 times the CPU time (trial runs of the fast-mode segments at ss_cold). The decay deck now runs at reltol 1e-6 with windows of half the length, and reads SN from the waveform, because a measure keeps only 7 digits (0.1 uV of a 1 V level). In the CI run of commit d1b7474 the model then agrees within 2.0% at tt, 5% at ff_hot, sf_cold and fs_hot, and 0.9% (fast) and 9.6% (retention) at ss_cold; the retention segment at 0.49 V still sits 20% above its neighbours' trend. The model bench took 30.8 CPU minutes over the five corners in that run, against 15.1 in the run of commit d97eda2.
- **A singular matrix in one operating point of the read tables.** At one preset SN the operating point hit a singular matrix and dynamic gmin stepping then converged. The decks' check now accepts a singular matrix that gmin stepping gets past, and still stops on any other.

## Routed sequencer

- **Setup missed at the kit's slow corner.** The first flow run (62 CPU s on one thread) gave -0.32 ns of setup slack at the slow Liberty corner with a 5% derate, hold +0.10 ns and no route violation. The tree builder delays the ungated flops to match those behind the clock gates, which leaves the gates about 0.4 ns early, and their enables were decoded from tick and mode_q. The half-tick path into the SAE stretch flop also missed by 0.12 ns through its reset gate. The gates' enable now comes from a flop set on the edge into the last tick, and the stretch flop has no reset: setup +0.042 ns, hold +0.102 ns (`signoff sim signoff/edram.toml flow --corner tt` on the working tree before commit 8d32bdd).
- **The flow runs on one thread.** With eight threads it spent 585 CPU s on 165 cells, and 56 s with NUM_CORES = 1.

## Bank generator

- **Q went wrong during writes to another macro.** Every macro of a bank that is not written reads, and Q of the macro last read changed when it read another row. During writes each idle macro now reads the row of the last read, so the selected macro latches the same word again.
- **A select captured at t0 broke the previous read.** Each macro re-senses at every read, so the bank's select moves at the edge into the sense tick, not at t0.
- **Arrays placed closer than 0.18 um** break Gat.b and M1.b between the next array's PRE contact and the previous array's pre-discharge row (the kit's KLayout deck, run by hand on the 64-word layout).

## Power-up

- **The VDD ramp destroys every stored word.** It lifts each storage node through MS's gate capacitance: a node preset at 0 V ends near 1.1 V, and one preset at VDD near twice VDD. powerup_sn therefore judges the VPP ramp only, and the datasheet says that contents are undefined after power-up.
- **Word lines float up during the VDD ramp.** wwl_drv has no VPP then, and WWL rises to about 0.25 V. It peaks at 0.38 V early in the VPP ramp, while the shifter's inner node lags VPP behind its keeper, 98 mV below MW's threshold at ff_hot.

## Standby

- **The sequencer's cells leak most, and standby did not count them.** The standby bench co-simulates the sequencer's gate netlist, which draws no current. With the same netlist as transistors driving the core (the whole_tt harness), a 30 ns copy of the standby deck at tt took 205 s (8811 Newton iterations over 833 time points), and a 60 ns copy 478 s (20209 over 1075): after the clock stopped at 17.5 ns, each step took about 47 iterations, so the 400 ns deck ran past half an hour and was stopped (scratch runs on commit cb2949b). The sequencer alone, as transistors with RST_N low and the same 14 clock pulses, ran 100 ns in 25 s and drew 146.6 nA at tt and 70 C.
- **A transistor copy beside the co-simulated sequencer.** The standby harness (flavour `leak` in gen/harness.tcl) now puts the gate netlist as transistors on the same clock and pins, with its outputs open and its supply through a meter of its own, so it holds the co-simulated sequencer's state and its leakage is counted in leak_pa_per_bit and printed as leak_seq_pa. With `signoff sim signoff/edram.toml standby --corner C` on commit b8b60e6, leak_pa_per_bit at 70 C is 969.0 pA at tt (468.4 of it the sequencer, 264.0 the latches, 124.4 the kit buffers between sequencer and core), 6688 at ff_hot (3368 the sequencer), 1663 at sf_cold, 734.6 at fs_hot and 134.7 at ss_cold, against 500.6, 3319, 818.0, 392.4 and 67.9 without the sequencer (CI run of commit eb53d00). A run took 111 to 129 s on the working tree before that commit, as long as the bench without the copy.

## Budgets missed

On the shared reference the latch missed two budgets, while the sense margin, which counts both against B = 30 mV, was met at three corners.

| Budget | First cut | After the latch resize (commit e97c3aa) | RBL dummy at 7.95u (CI run of commit d1b7474) |
|---|---|---|---|
| Latch offset at one sigma, 6 mV or less | about 15 mV | 7.1 to 7.3 mV at tt | 7.3 to 7.7 mV at tt |
| Kick difference at SAE, 10 mV or less | 35 mV | 32 to 46 mV | 28.2 to 42.8 mV |

On the sampled references the offset budget is 7 mV at one sigma, and the column bench gives 2.4 to 3.0 mV at ss_cold (attempt 10 above). The kick difference between RBL and VREFC is still 25.7 to 28.3 mV there, but it lands on one latch's own inputs and is part of its trip point, which trip_spread and sense_margin judge, so it is no longer a budget of its own.

## Layout

gen/gc_array_layout.tcl draws the array in Magic with the kit's device generators. Each failure below was met while drawing it, judged by `signoff run signoff/gc_array.toml --only drc,lvs` (the kit's KLayout decks and netgen).

- **Row lines.** WWL is MW's gate poly run on across the row, and RWL_N a poly line between MW and the NWell, with MR's gate dropped down to it. A poly RWL_N through the NWell band would cross MS's diffusion, and one on metal would need a via stack in every cell.
- **Pitch.** The cell came to 3.45 by 4.15 um, not the 2.6 by 3.9 um first estimated. Down, MW's diffusion needs 0.62 um to the NWell (NW.d1) and MS's 0.62 um more inside it (NW.c1). Across, MR's thin diffusion needs 0.27 um of thick-oxide marker on both sides (TGO.b) between two MS. MS is turned so that its gates run along the row and its middle drain X faces MR on one M1 line.
- **First DRC: 5 rules, 2,400 places.** The substrate ties were under the least pSD area (pSD.k): they are now 0.6 by 0.44 um. Lone via pads were under the least M1 area (M1.d), and every via pad missed the 0.01 um side enclosure (V1.c, V1.c1): pads are now 0.21 by 0.29 um, or 0.3 um square where they stand alone. MS's generated gate contacts came within 0.13 um of the VDD line (M1.b).
- **Second DRC: 5 rules; LVS split X.** MS drawn with no generated gate contacts is centred differently, so the X line stopped 0.02 um short of MS's middle row (LVS: 835 layout nets against 579), and the poly that joins MS's two gates came within 0.035 um of MS's diffusion (Gat.d) with its contact 0.1 um from it (Cnt.e). MS moved 0.1 um right, which also took its thick-oxide marker 0.27 um clear of the previous cell's MR (TGO.b). The tie column's VSS via sat 0.12 um from the tap's metal (M1.b): they are one piece now. DRC and LVS then passed.
- **RBL coupled to the next column's WBL.** (Capacitances summed per net from `signoff extract signoff/gc_array.toml gc_array`, run on the working tree before commit 67a0f15; the extraction of that commit is the one the CI runs simulate.) With the RBL track over MR's drain, 0.32 um from the next column's WBL for the whole 66 um, extraction gave 9.5 fF between the two and 14.6 fF on RBL. The RBL track now runs 1.3 um from that WBL, with a short M2 jog to MR. RBL then carries 9.9 to 10.5 fF and WBL 8.1 to 9.8 fF. The coupling that is left (3 fF, through the jogs) is to a WBL held at the park while RBL is read, and RBL is held at VSS while WBL moves.
- **Latch-up rules.** The kit's default deck was first taken to leave the latch-up rules out, with a pending entry marked 'tool:' in view. signoff 1.6c also runs the kit's full deck (sg13g2_maximal.drc), and its drc check fails on latch-up: a copy of the array drawn without the mid-array tie column (its own check set aside) gave LU.a at 120 places and LU.b at 50 under `signoff run signoff/gc_array.toml --only drc`, run by hand in a scratch copy of the project. The drawn array passes both, so no 'tool:' entry is needed. The script's own check stays, because it costs nothing and stops the build before the GDS: tests/run.tcl runs the same copy and expects it to stop.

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

## Crossed corners

The locked corners leave out four pairings that the specification's ranges allow. signoff/crossed/crossed.toml adds them to the macro's configuration, and `make crossed` runs each block's shortest bench at each of them, outside CI:

| Corner | Process | VDD | VPP | Temperature | Passives |
|---|---|---|---|---|---|
| ss_cold_hv | ss | 1.32 V | 2.25 V | 0 C | wcs |
| ff_hot_lv | ff | 1.08 V | 2.75 V | 70 C | bcs |
| ss_fastrc | ss | 1.08 V | 2.25 V | 0 C | bcs |
| ff_slowrc | ff | 1.32 V | 2.75 V | 70 C | wcs |

Results, run one bench at a time with `signoff sim signoff/crossed/crossed.toml BENCH --corner CORNER`:

- write_level (commit aee931e). The high SN stays within 120 mV of VDD everywhere (962.6 mV at ff_hot_lv, 989.4 mV at ss_fastrc, 1187.9 mV at ss_cold_hv, 1202.7 mV at ff_slowrc). The low SN sits between -46 and -36 mV, and WBL is within 0.4 mV of VDD in t3 with DL = 1.
- park_sweep (commit aee931e) printed a loss of 85% at ss_cold_hv and ss_fastrc. Its stand-in of 1e6 us for a level that never fails ranked below the real holds of several seconds that cold corners give. The stand-in is now 1e12 us. Run again, the park at VDD gives up 10.2% (ss_cold_hv) and 12.6% (ss_fastrc) of a 6 s retention hold against a park at 0.9 VDD. The low SN sets that hold at 0 C. The park row stays at the hot corners, where leakage sets the hold, and the cold figures are listed here. The hot crossings give 0% (ff_hot_lv 1600 us, ff_slowrc 1864 us).
- latch, column, hold_fast and access (commit b427ed9, the final latch with SAE stretched into t0). Each block works at every crossing. latch_decide leaves 0.67 to 1.47 ns and VREF settles within 0.41 to 1.42 mV. hold_fast gives 336 us (ff_hot_lv), 401 us (ss_fastrc), 429 us (ss_cold_hv) and 464 us (ff_slowrc), all projections. access gives 2.76 to 3.11 ns with no error.
- sense_margin misses at ff_slowrc (ff, 1.32 V, 70 C, slow passives): the 3-sigma margin over 20 samples is -4.6 mV, with one sample at -2.2 mV (its worst latch in fast mode). The other crossings meet it, at 2.0 mV (ff_hot_lv), 7.3 mV (ss_cold_hv) and 11.0 mV (ss_fastrc). The case is listed in signoff/pending as crossed_sense_ff_slowrc. It has not been mended.

- **Again on the sampled references** (commit 56e0b2a, `signoff sim signoff/crossed/crossed.toml BENCH --corner CORNER` for column, latch, latch_reads, hold_fast, access, write_level and park_sweep at the four crossings; the column bench at ff_slowrc alone with its 20 samples and full run). sense_margin at ff_slowrc is -1.20 mV over 20 samples (mean +9.09, sample sigma 3.43, worst sample +0.11 mV), against -4.6 mV on the shared reference: still unmet, the same ff offset that misses at ff_hot. The column bench was not run at the other three crossings. At ff_slowrc trip_spread is 0.55 mV, latch_decide 1.48 ns, and no latch is undecided at the edge. latch_vref_settle is 0.10 to 0.59 mV, latch_residue 0.19 to 0.93 mV (at ff_hot_lv signoff gave 0.0042 mV no value, as a figure that small looks to it like a unit slip), sense_drift 0.11 to 1.23 mV, the lowest node -40 to -89 mV and no read wrong, at all four. access is 2.78 to 3.19 ns with no error, and hold_fast 365 to 523 us. write_level keeps the high SN within 0.1 V of VDD (990.5 mV at ff_hot_lv and 1020.7 mV at ss_fastrc, both at VDD 1.08 V, where the 1120 mV row, VDD - 0.2 V at 1.32 V, does not apply), and park_sweep gives up 10.2% (ss_cold_hv) and 12.6% (ss_fastrc) as before.

## Slices against the extraction

The slices (hold, park_sweep, pfail, model, and write_level until commit 568fae1) simulate a few gc3t cells with the array's loads as capacitors. They now take every line load from benches/lines.inc, and `make check` compares that file with the extraction of every run of signoff/edram.toml that holds gc_array (benches/lines_check.tcl). Each line's capacitance is the sum of every extracted capacitor on the net, and the worst column or row is taken. A value more than 5% from the extraction, an unextracted gc_array or no extraction at all fails the check. On the extraction of `signoff sim signoff/gc_array.toml array_read --corner tt` (commit af81dc7) the file is within 0.4% on every line:

| Parameter | benches/lines.inc | Extracted, worst |
|---|---|---|
| c_rbl | 10.5 fF | 10.48 fF (RBL0) |
| c_wbl | 9.8 fF | 9.84 fF (WBL0) |
| c_wwl | 8.5 fF | 8.52 fF (WWL1) |
| c_rwl | 10.1 fF | 10.13 fF (RWL_N0) |
| c_sn_pair | 21.5 aF | 21.49 aF |

- **Write level, slice against whole macro.** At ss, 0 C, VDD 1.32 V and VPP 2.25 V, write_level gave 1187.8 mV 1 ns after WWL fell through 10% of VPP, while the whole macro had shown 1258.5 to 1261.0 mV about 2 ns after the write. A deck of the core on commit af81dc7 (the extracted array, the real drivers, latches and ladder, enables from sources on the sequencer's timing, 17 ns) writes row 0 high and shows where the SN lies over the word line's fall. SN peaks at 1275.6 mV as WWL starts to fall, passes 1261 and 1258.5 mV at 13.22 and 13.24 ns with WWL at 1.65 and 1.55 V (about 2 ns after WWL_EN rose), and settles at 1228.1 mV once WWL is down (1 ns after 10% of VPP). The whole-macro range matches SN halfway down the word line's edge, before the fall has coupled SN down, so it is not the level that the hold starts from. The slice took SN at the right time but on the wrong cell. gc3t's schematic devices take the kit's pre-layout default (pre_layout = 1), which enlarges MW's overlap and fringe capacitance to stand in for wiring that is not drawn. The extraction sets pre_layout = 0 and gives its own wiring capacitance, which is far smaller between WWL and SN (3.9 aF). With the schematic cell the write reached 1257.7 mV at WWL's 90% point and lost 70 mV in the fall, against 40 mV with the extraction. The same slice with pre_layout = 0 on gc3t's three devices gave 1226.6 mV, and adding the extracted 0.9 fF of SN wiring to the schematic cell alone gave 1193.7 mV. The low SN differs for another reason: -32.8 mV with pre_layout = 0 against -15.8 mV extracted, most likely the 72 aF between WBL and SN that lifts SN when WBL returns to the park.
- **Fix.** write_level now simulates the extracted array with a driver on every line, and takes SN of cell 0 of row 0 as before. It gives 1228.0 mV at that point (against 1228.1 mV in the core deck) and a low SN of -15.8 mV (against -35.7 mV), with WBL 0.21 mV below VDD in t3 (`signoff sim signoff/edram.toml write_level --corner ss_cold --at vdd=1.32 --at vpp=2.25`, commit 568fae1). A run costs about 80 CPU s against 10 s before.
- **The other slices still simulate the schematic cell.** hold, park_sweep, pfail and model write and hold gc3t with pre_layout = 1. At tt (1.2 V, 2.5 V) the extracted array writes a high SN to 1125.7 mV and a low SN to -22.5 mV (`signoff sim signoff/edram.toml write_level --corner tt`, commit 568fae1), while the hold slices start from 1096.9 and -41.2 mV. The high SN starts low, on the safe side. The low SN starts 19 mV further from its failure level than on the drawn cell, which lengthens the low-SN hold that sets hold_ret at tt by about 3%.
- **Storage-node coupling.** The extraction couples the storage nodes of the two rows that share a column pair by 21.5 aF, so a held SN steps when its neighbour in the column is rewritten (-8.6 mV for a high SN and -4.4 mV for a low one when the neighbour goes low). The hold slices now carry c_sn_pair between each victim and the aggressor below it. In the window the aggressors start with their victims' data, so the traffic's first write steps each victim toward its failure level; the failure-level search keeps them at the opposite data, as before. At tt and 70 C the victims' levels at the end of the window moved by -6.3 mV (high) and +3.0 to 3.2 mV (low):

| Bench, tt, 70 C | Commit af81dc7 | Commit 4b27bc2, with the coupling and the new latch loads |
|---|---|---|
| hold_fast | 895.5 us (high SN), low SN 2284.4 us | 1111.7 us (high SN), low SN 2531.9 us |
| hold_ret | 2840.9 us (low SN), high SN 20138 us | 3133.3 us (low SN), high SN 20914 us |

  The step itself costs about 1% of these holds. The holds rose because they are projections from the SN change over the last fifth of the window, which is only 0.2 to 0.4 mV, about what the window's reltol of 1e-3 allows on a 1 V node. The projections moved by 24% (hold_fast) and 10% (hold_ret) with this change, far more than the step accounts for, so they carry a scatter of that size.
- **Latch loads.** sa_latch now samples VREF onto VREFC while SMP is high and holds it through each read. One latch, measured at tt and 27 C by an AC analysis at 1 MHz with RBL and VREF biased at the fast tap (0.288 V) and SAE low, puts 34.5 fF on RBL, 51.0 fF on VREF while SMP is high and 0.49 fF while SMP is low. The retention tap gives 0.8% less. At 1 GHz the sampling path shows about 3.2 kOhm in series with VREFC. The slices that read (hold, pfail_read, model_read) put c_latch_rbl on each RBL, 16 held loads on VREF, and 16 sampling loads behind an ideal switch of 200 Ohm that opens with the read's word line and closes half a tick after SAE. RBL is compared with the sampled level. To measure the loads again, bias an sa_latch with SAE at 0 V, SMP at VDD or 0 V, and RBL and VREF at a tap, excite one of them with an AC source at 1 MHz, and take -Im(I)/(2 pi f).


## Digital clock in the co-simulated benches

- **The analog bench clock paced the co-simulated benches.** CI took 62 to 89 minutes on 8 cores, most of it in pattern_ret, pattern_fast, mode_switch and access. About half of a whole-macro bench's time points fell within 100 ps after an edge of the bench clock's pulse source, where ngspice restarts at order 1, although in these benches the clock reached only the sequencer's adc bridge. They now run the co-simulated sequencer on a d_osc clock (harness flavour `digital` in gen/harness.tcl): 800 MHz, duty 0.49288, initial phase 155.56 degrees and 1 ps delays, which put its edges where the adc bridge put the analog clock's (falling at 0.710 ns, rising at 1.344 ns, then every 1.25 ns). The driver's pins go straight to the sequencer inside the Icarus top (sim/bench.v built with PINS_INSIDE), with no dac bridge, kit buffer or adc bridge; the enables keep their bridges and kit buffers, and the bench clock's source is held at 0 V. The d_osc clock starts high, so the sequencer misses the analog clock's first rising edge (0.09 ns), which falls in reset. whole_tt, standby and powerup keep the analog clock.
- **The same figures in fewer iterations.** Each bench at tt, before (commit af81dc7, analog clock) and after (commit 0345fa6, digital clock). `signoff sim signoff/edram.toml BENCH --corner tt` wrote each deck; its run folder was copied and run by hand with `ngspice -b`, with a closing control block that runs the deck's transient, adds the access probes below and prints `rusage`. The runs shared the machine with other simulations (load about 8 on 8 cores), so the seconds are slower than CI's alike and the iterations are the firmer comparison.

| Bench at tt | Clock (commit) | errors | t_access_ns | Newton iterations | Accepted points | Analysis s |
|---|---|---|---|---|---|---|
| access | analog (af81dc7) | 0 | 2.8909 | 6286 | 1437 | 163.5 |
| access | digital (0345fa6) | 0 | 2.8925 | 3491 | 756 | 101.8 |
| mode_switch | analog (af81dc7) | 0 | | 25062 | 5726 | 747.4 |
| mode_switch | digital (0345fa6) | 0 | | 11105 | 2192 | 305.6 |
| pattern_fast | analog (af81dc7) | 0 | | 61803 | 13708 | 1665.2 |
| pattern_fast | digital (0345fa6) | 0 | | 32885 | 6207 | 828.1 |
| pattern_ret | analog (af81dc7) | 0 | | 95838 | 22205 | 2640.1 |
| pattern_ret | digital (0345fa6) | 0 | | 34212 | 6763 | 886.6 |

The digital clock cuts the Newton iterations by 44% (access), 56% (mode_switch), 47% (pattern_fast) and 64% (pattern_ret), and the four benches' analysis at tt from 5216 to 2122 s (59%). The same cut over five corners would take their 271 CPU minutes of CI (run of commit d97eda2) to about 110; the final CI run gives the real figure.

- **Access levels at SAE.** In the access bench at tt, SAE_B (the core's buffered SAE) crossed VDD/2 for the last read 1.1 ps earlier with the digital clock, the word line fell 2.1 ps earlier and Q1 crossed 2.8 ps earlier. VREF at that crossing moved from 294.17 to 294.23 mV. The RBLs of stored 1s moved from 1133.3 to 1135.0 mV to 1131.0 to 1132.7 mV (2.3 mV), and those of stored 0s, kicked below VSS by the latch at that instant, from -91.6 to -93.4 mV to -95.1 to -97.0 mV (3.6 mV); RBL is moving with the kick there, so 1 ps of edge is a few mV.
- **The digital clock desynchronizes the co-simulation.** Every digital-clock run above also printed "XSPICE time is behind vtime" and "Error: time reversal ... in Icarus Shim VPI!" (access 4 times, mode_switch 30, pattern_ret 63, pattern_fast 132), which no analog-clock run printed. Icarus had already run to a clock edge (28.2099 ns in access) when ngspice rejected the step and went back to 28.162 ns, and Icarus cannot go back. The figures still agree with the analog clock's, but `signoff sim signoff/edram.toml access --corner tt` on commit 1b7547c counts the error lines and gives access_fast and access_errors no value. The digital clock is not usable under signoff until its edges stop landing inside rejected steps, so it was taken out again (commits fb8ef09 to 10e4e20) and the four benches run on the analog clock. The sense benches latch and latch_reads met the same errors with a d_osc clock.

## Word benches' numerics

- **Options against a tighter reference.** The access deck of the CI run folder of commit eb53d00 at tt was run by hand with `ngspice -b` under its own .spiceinit, each copy changing only its option card or its clock source, on a machine shared with four to eight other simulations (so seconds compare only roughly). RBL - VREFC of latches 0, 1 and 5 at the two reads' SAE is compared with a copy at gear and reltol 1e-4.

| Options | Clock | t_access_ns | RBL - VREFC at SAE against reltol 1e-4 | SAE shift | Seconds |
|---|---|---|---|---|---|
| gear, reltol 1e-4 | pulse | 2.9095 | (reference) | | 394 |
| gear, reltol 1e-3 (macro.inc) | pulse | 2.8978 | 2.0 mV | 3 ps | 201 |
| trap, reltol 1e-3 | pulse | 2.8954 | 4.9 mV | 26 ps | 168 |
| trap, reltol 2e-3, abstol 1e-10, vntol 1e-5 | pulse | 2.9059 | 5.3 mV | 29 ps | 131 |
| trap, reltol 2e-3, abstol 1e-10, vntol 1e-5 | tanh(10 sin) | 2.8828 | 9.8 mV | 52 ps | 104 |

  RBL - VREFC at those instants is -287 to -296 mV for a stored 0 and +845 to +850 mV for a stored 1, so 5 to 10 mV is 2 to 3% of the smaller margin. The SAE shift comes from the adc bridge, which sees the clock only at accepted time points, so any change of step control moves the sequencer's edges. On an 85 ns copy of pattern_fast at tt (writes only) the Newton iterations were 15568 at gear 1e-3, 13171 at gear 2e-3, 10874 with the fourth row's options and 7796 with the fifth's.
- **The same settings failed whole_tt.** With the sequencer as transistors, a 62 ns copy of whole_tt at tt with the fifth row's settings stopped at 26.6 ns with "Timestep too small", so whole_tt keeps gear at 1e-3.
- **A clock with no breakpoint lost edges and then a write.** The tanh(10 sin) clock first went into pattern_fast, pattern_ret and mode_switch (commit 4e90c40). pattern_fast at tt took 877 s against 1651 s in the CI run of commit eb53d00, but pattern_ret at ss_cold and mode_switch at sf_cold and fs_hot (all at VDD 1.08 V) ended with the checker not done: a 240 ns copy of pattern_ret at ss_cold showed 186 rising clock edges where there are 192, as single steps of up to 1 ns passed over whole pulses. With the step capped at 250 ps (commit f2a66ce) every corner of pattern_ret and mode_switch read right, but pattern_fast at ss_cold read one word wrong (16 bits): in a copy with the lines saved, the write of row 2 in the second pass never raised its word line. The buffered clock's edges there came 1.09 to 1.44 ns apart in place of 1.25 ns, because the adc bridge sees the clock only at accepted points, up to a step apart; the driver changes A and WE half a tick before the capturing edge, so an edge that moves by a few hundred ps can meet the inputs mid-change. Which edge did so was not traced. The word benches now keep the pulse clock, whose breakpoints put a time point on every edge, with the fourth row's options (benches/macro_words.inc); access keeps gear at 1e-3, as its figure is a time.
- **The settings at every corner.** With the pulse clock and the fourth row's options (`signoff sim signoff/edram.toml BENCH --corner CORNER` on commit f586f3b, eight to sixteen simulations sharing 8 cores): pattern_fast read every word right at ss_cold, sf_cold and fs_hot (1268 to 1331 s of ngspice time against 1534 to 1619 s in the CI run of commit eb53d00), pattern_ret at ss_cold, sf_cold and fs_hot (2518 to 2664 s, under twice the load), and mode_switch at ss_cold, sf_cold, fs_hot and ff_hot (558 to 600 s against 668 to 725 s). The CI run of the same commit gives the rest.

## CI time

- **The line-load check did not finish.** The CI run of commit 8c2542a timed out at 7200 s inside `make check`, after both `signoff run`s, while benches/lines_check.tcl was reading the runs' cells.spice files: it had printed one file of about sixty. It cut each extracted gc_array out of its file with a non-greedy regular expression, `^(.*?)\n\.ends`, which Tcl's engine takes in time far beyond linear on 280 kB; run by hand on the sixty files of the CI run folder of commit eb53d00 it was stopped after more than ten minutes. It now finds `\n.ends` with `string first`, and the same files take 6.9 s.
- **write_level's operating point failed at ff_hot.** In the CI run of commit f586f3b, write_level at ff_hot stopped before its transient: dynamic and true gmin stepping and source stepping all failed on the extracted array with its 48 drivers, and the run of commit eb53d00 had failed the same way unnoticed, as that CI run never finished. Starting from 0 V with ramped supplies gave the same SN levels but left the measures, which read the supplies at 1 ns, wrong. The deck now puts 1 TOhm from every node to ground (`.option rshunt=1e12`, at most 1.3 pA a node): the operating point converges, and `signoff sim signoff/edram.toml write_level` on the fixed deck gave sn_high_mv 1232.5 at ff_hot and 1228.04 at ss_cold with 1.32 V and 2.25 V (1228.0 before), sn_low_mv -25.88 and -19.12, and wbl_park_drop_mv 0.187 and 0.347. rshunt of 1e11 gave the same levels within 0.01 mV, and 1e9 moved sn_high_mv by 1.6 mV.
- **The CI run of commit f586f3b** (`bash .ci/run` on a clean clone, empty HOME) took 98.0 minutes on 8 cores, of which about the first 35 shared the machine with eight simulations of the word benches' checks above. `signoff run signoff/gc_array.toml` ended SIGNOFF PASS, and `signoff run signoff/edram.toml` SIGNOFF FAIL on write_level at ff_hot alone (36 of 39 spec items, faults 3 of 3); lines_check read the run's netlists in seconds.
- **The CI run of commit f8e6e93** (`bash .ci/run` on a clean clone, empty HOME, nothing else running) took 30.7 minutes on 8 cores and 218.5 CPU minutes of user time. `signoff run signoff/edram.toml` ended SIGNOFF PASS (39 of 39 spec items in 1679 s, faults 3 of 3 in 116 s) and signoff/gc_array.toml SIGNOFF PASS. Against the CI run of commit 63e0d42 (62.9 minutes, spec items in 3269 s), the model bench's transistor reference now runs at tt alone, which took the model bench from 42.4 to 10.0 minutes over its five runs and the faults from about 7 minutes to 116 s, as the thin-oxide fault runs the model bench at ff_hot, and the macro's own rows start their longest benches first. Benches that did not change also ran about twice as fast as in that run (hold_ret 19.6 against 38.7 minutes, pattern_ret 44.6 against 80.9); that run shared the machine with nothing that we know of, and the cause was not traced. The landing's CI of commit cb2949b took 4252 s, so the margin to 60 minutes depends on the machine.

## Vertex clock

- **A pulse clock's breakpoints set the co-simulated benches' pace.** A pulse with 50 ps edges puts four breakpoints in each 1.25 ns tick, and ngspice starts the step after each at a tenth of the shorter of the last step and the gap to the next breakpoint: after the 50 ps edge that is a few ps, from which the step doubles back over eight to ten points, in ticks where the macro itself is idle. The bridge at VDD/2 took the edge at the first accepted point past it.
- **The clock taken at the vertices of a triangle wave.** The source is now a triangle from 0 to VDD, whose only breakpoints are its peaks and troughs, and the harness takes a rising edge where the wave reaches 99% of VDD and a falling edge where it reaches 1% (two bridges into a set-reset latch, benches/vertex_clock.inc): the edges land on the source's own breakpoints, so they do not move with the step, and no step is cut inside a ramp. In a 100 ns copy of pattern_fast at tt (the CI run folder of commit f586f3b, run by hand with `ngspice -b` and `.option acct`), the Newton iterations fell from 12753 to 7724, the accepted points from 3141 to 1774 and the analysis from 326 to 210 s; every edge of SAE, the word-line enables, PRE, SMP and WDRV came 13 to 19 ps earlier (the clock's kit buffer is gone from these benches) and Q within -12.7 to +3.4 ps; no run printed a time reversal of the Icarus shim, here or in any run below (a search of every run.log).
- **One column read wrong at every corner.** The first cut of the harness (commit bc3c606) gave the input bridge the clock's digital node among its outputs while its inputs no longer held CLK, so each input drove the next input's node. pattern_fast and pattern_ret flagged column 8 at all five corners (errors 256). The input bridge now takes the digital nodes of its own inputs only.
- **The benches on the vertex clock** (`signoff sim signoff/edram.toml BENCH --corner C` on commit 5a1abfb, eight runs sharing 8 cores): every word read right at every corner in pattern_fast (692 to 754 s a run), pattern_ret (901 to 941 s), mode_switch (253 to 268 s) and access (107 to 124 s), against about 1900, 2200, 530 and 170 s a run in the CI run of commit f586f3b. access_fast moved by at most 11 ps (2.9037 ns at tt against 2.8978; 3.1829 at ss_cold against 3.1886). The sense benches take the same clock: latch_vref_settle 0.279 and 0.291 mV at tt and ss_cold (0.121 and 0.351 before), latch_reads 160 to 194 s a run with latch_residue 0.014 to 0.667 mV and sense_drift 0.29 to 1.03 mV. At ff_hot the residue was 0.0135 mV, which signoff refused as a figure that seems to lack its unit's prefix, so latch_reads lists residue_mv as printed.
- **whole_tt's clock.** With the sequencer as transistors the clock must be a real edge, so whole_tt keeps the kit buffer and feeds it the triangle wave, crossing VDD/2 where the pulse did; the buffer squares it. In a 40 ns copy of whole_tt at tt (the same CI run folder), the iterations fell from 16899 to 7307 and the analysis from 794 to 349 s; the sequencer's edges came about 0.1 ns later than with the pulse, through the buffer's slower input. standby and powerup keep the pulse: standby stops its clock after 14 ticks, and powerup's clock must pass the buffer on the ramping supply.
- **powerup's clock.** powerup takes the same triangle wave into its buffer on the ramping supply. On commit 69f45b7 with that change (`signoff sim signoff/edram.toml powerup --corner C`, five runs at once) the rows moved by at most 0.7 ns and 0.2 mV: powerup_wwl 98.13 mV at ff_hot (98.10 in the CI run of commit f586f3b), powerup_sn 4.34 to 4.93 mV, powerup_ref 12.86 to 16.57 ns (12.87 to 16.85); 169 to 215 s a run.
