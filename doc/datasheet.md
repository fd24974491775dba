# abandonrefresh: 16 x 16 refresh-free gain-cell eDRAM for IHP SG13G2

abandonrefresh is a 256-bit memory macro, 16 words of 16 bits, built from mixed-oxide three-transistor gain cells. A word stays readable for its mode's hold time after it is written, while every other row is rewritten with opposite data at the clock rate, so the macro needs no refresh. It runs a random cycle of 200 MHz in fast mode and 100 MHz in retention mode from an 800 MHz bench clock. Nothing is trimmed.

Every figure below names its source: the transistor netlist with the drawn array's extraction ("extracted"), transistor schematics of a few cells with the extraction's line capacitances ("schematic"), or the behavioural model on block simulations of the same corner ("model"). The Characteristics table, the access and failure-probability plots and the figures in the text that name no run are from the CI run of commit f8e6e93 (`bash .ci/run` on a clean clone), drawn from that run's folders by gen/results.tcl and gen/datasheet_plots.py (`make results`, `make datasheet_plots`); the decay plot is from `make model_corners` on commit f601745.

| Name | Size | Ports | Cycle | Array area |
|---|---|---|---|---|
| edram16x16 | 16 words x 16 bits | 1, a read or a write each access | 5.0 ns fast, 10.0 ns retention | 4200.7 um2 with its pre-discharge row; periphery not drawn |

```
              ______________________
             |                      |
          ---| CLK                  |
          ---| RST_N                |
          ---| MODE                 |
          ---| WE                   |
          ---| A[3:0]      Q[15:0]  |---
          ---| D[15:0]              |
             |                      |
             | VDD   VPP   VSS      |
             |______________________|
```

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD, core and logic | 1.08 | 1.20 | 1.32 | V |
| VPP, write word lines | 2.25 | 2.50 | 2.75 | V |
| Temperature | 0 | 27 | 70 | C |
| CLK frequency | | 800 | 800 | MHz |
| CLK duty cycle | | 50 | | % |

The corners judged are tt (1.20 V, 2.50 V, 27 C), ss_cold (1.08 V, 2.25 V, 0 C), ff_hot (1.32 V, 2.75 V, 70 C), sf_cold (1.08 V, 2.75 V, 0 C) and fs_hot (1.08 V, 2.25 V, 70 C), with the kit's worst-case passives at the cold corners and best-case at the hot ones. Every hold figure is taken at 70 C at each corner's process and supplies.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| CLK | in | VDD | bench clock, 800 MHz (one tick is 1.25 ns) |
| RST_N | in | VDD | synchronous reset, active low; turns the reference ladder off |
| MODE | in | VDD | 0 fast (4 ticks an access), 1 retention (8 ticks); sampled at the start of each access |
| WE | in | VDD | 1 write, 0 read |
| A[3:0] | in | VDD | row address |
| D[15:0] | in | VDD | write data, captured on writes only |
| Q[15:0] | out | VDD | read data |
| VDD | supply | | core, periphery and sequencer |
| VPP | supply | | write word-line drivers only |
| VSS | ground | | |

## Timing

Inputs are captured by the rising CLK edge that starts t0 of an access, and must be held until the falling edge inside t0, because the capture flops are clocked through clock gates. The testbenches change them on the falling CLK edge before t0 and hold them through the access, as drawn below for a fast-mode read followed by the next access. The next access starts on the tick after the last tick of the current one, so accesses run back to back.

```
tick         t0      t1      t2      t3      t0
CLK          /‾‾‾\___/‾‾‾\___/‾‾‾\___/‾‾‾\___/‾‾‾\___
A, WE, MODE  ============================X=============   captured at the edge into t0
PRE          ‾‾‾‾‾‾‾‾\_______________________/‾‾‾‾‾‾‾‾
RWL_N        ‾‾‾‾‾‾‾‾\_______________________/‾‾‾‾‾‾‾‾
SAE          ________________________/‾‾‾‾‾‾‾‾‾‾‾\____
Q            =============================X============   set by the latch while SAE is high
```

| Parameter | Fast | Retention |
|---|---|---|
| Access (cycle) time | 4 ticks, 5.0 ns | 8 ticks, 10.0 ns |
| Read word line (RWL_N) low | t1 to t3 | t1 to t6 |
| Sense enable | t3 and the first half of the next t0 | t6 and the first half of t7 |
| Word line to latched Q, read | 2.78 to 3.18 ns over the corners | not measured separately |
| Write word line high | t1, falling early in t2 | t1, falling early in t2 |
| Write bit line driven | t1 and t2 | t1 and t2 |
| Inputs stable | from the falling CLK edge before t0 to the falling CLK edge inside t0 | same |

Q changes only in a read's sense tick and is held by the latch until the next read's sense tick; writes do not disturb it.

## Operating rules

- A word is valid for its mode's hold after its write: 2 us if any access since the write was in fast mode, 8 us if every access since the write was in retention mode. The holds are guaranteed at 70 C with every other row written with opposite data at the clock rate.
- A fast-mode read is valid only within 2 us of the word's write, whichever mode wrote it. Older words must be read in retention mode.
- After a MODE change the latches' references settle on the newly selected tap. A read is valid from the third access after a change either way. The two accesses before it may be writes or reads; such a read does not sense, and Q keeps the last sensed word. The two accesses after RST_N rises are discarded in the same way.
- Power up VDD first, then VPP, with RST_N low and CLK running until VPP has settled. Contents are undefined after power-up: the VDD ramp lifts every storage node through the storage device's gate capacitance, so words must be written before they are read.
- Wait 16 ticks (20 ns) after RST_N rises before the first read, while the ladder reaches its taps.

## Characteristics

<!-- results table (specification rows) from gen/results.tcl, run of commit f8e6e93 -->
| Row | Limit | Figure | Netlist |
|---|---|---|---|
| Checkerboard written and read at 200 MHz, fast mode, logic as transistors, typical corner | 0 bits or less | 0 bits at tt | schematic |
| Checkerboard and inverse written and read at 200 MHz, fast mode | 0 bits or less | 0 bits at tt, ss_cold, ff_hot, sf_cold, fs_hot | schematic |
| Checkerboard and inverse written and read at 100 MHz, retention mode | 0 bits or less | 0 bits at tt, ss_cold, ff_hot, sf_cold, fs_hot | schematic |
| Read access from word line to latched data, fast mode, extracted array | 4 ns or less | worst 3.183 ns at ss_cold; 3.053 at fs_hot; 2.999 at sf_cold; 2.904 at tt; 2.782 at ff_hot | schematic |
| Retention-mode hold of one cell, its write driver giving opposite data at 100 MHz | 8 us or more | worst 793.4 us at ff_hot temp=70; 931 at fs_hot temp=70; 3133 at tt temp=70; 5649 at ss_cold temp=70; 6624 at sf_cold temp=70 | schematic |
| Fast-mode hold of one cell, its write driver giving opposite data at 200 MHz | 2 us or more | worst 432 us at ss_cold temp=70; 496.7 at fs_hot temp=70; 549.1 at ff_hot temp=70; 1112 at tt temp=70; 5383 at sf_cold temp=70 | schematic |
| Cell failure probability at 8 us hold, retention mode, by importance sampling | 1e-6 or less | 6.221e-16 at ff_hot | schematic |
| Cell failure probability at 8 us hold, stretch | 1e-9 or less (stretch) | 6.221e-16 at ff_hot | schematic |
| Read margin past the latch offset, 16 columns, both modes, under mismatch, in the worst pattern of the other columns' data | 0 mV or more | 6.2 mV at tt, 3sigma of 20 samples | schematic |
| Macro active power from VDD and VPP, 200 MHz checkerboard | 1.5 mW or less | 1.258 mW at tt | schematic |
| Standby leakage a bit at 70 C, stretch | 20 pA or less (stretch) | worst 6688 pA at ff_hot temp=70 (unmet); 1663 at sf_cold temp=70 (unmet); 969 at tt temp=70 (unmet); 734.6 at fs_hot temp=70 (unmet); 134.7 at ss_cold temp=70 (unmet) | schematic |
| Behavioural model hold time against transistors | 20 % or less | 1.94 % at tt temp=70 | schematic |
| Sequencer self-checking bench around the model | 0 or less | 0 at tt | configured |
| Sequencer outputs left unknown after reset | 0 or less | 0 at tt | configured |
| Worst setup slack of the routed sequencer, slow and fast corners | 0 ns or more | 0.025 ns at tt | configured |
| Worst hold slack of the routed sequencer, slow and fast corners | 0 ns or more | 0.145 ns at tt | configured |
| Routing and DRC violations of the routed sequencer | 0 or less | 0 at tt | configured |
<!-- end of results table from gen/results.tcl -->

The macro's own project rows (write levels, park level, latch decision time, reference settling, the array read on its extraction, the estimator's checks) are listed with their figures in the README.

### Hold

The holds of the transistor benches are projections from short windows, and the low storage node, which settles below its failure level, sets most of them. The model gives the true hold of a high storage node, which fails first. At the fast corner and 70 C a stored 0 lasts 1.84 ms and 2.87 ms in fast and retention mode, about three decades above the 2 us and 8 us of the specification.

![SN decay at 70 C, model and transistor segments](sn_decay.png)

The transistor points come from segments of at most 100 mV between the written level and the failure level. Each segment is simulated from a preset storage node under the mode's write traffic, and its time is its step over the slope over the window; the times are added. CI compares the model with these segments at tt, where it agrees within 1.94%. `make model_corners` on commit f601745 drew the plot and gave the other corners: within 5% at ff_hot, sf_cold and fs_hot, and within 1% (fast) and 9.6% (retention) at ss_cold, where a window moves SN by only about 1 uV.

![Failure probability against the retention hold, ff_hot](pfail_hold.png)

The estimator draws threshold shifts of the three cell devices around the most probable failing point. No failing point lies within 8 sigma at 8 us, so the figure above is the 8-sigma tail, an upper bound. The curves show the weighted distribution of the sampled holds: plain Monte Carlo, and importance sampling around the relaxed-hold and 8 us search points.

### Access time

![Read access time across corners](access_corners.png)

## Power

Active power at tt is 1.258 mW from VDD and VPP, with the 200 MHz checkerboard and the sequencer as transistors. Standby leakage at tt and 70 C is 969 pA a bit, far from the 20 pA stretch. The sequencer's cells take 468 pA of it, the latches 264, the kit buffers between sequencer and core 124 and the word-line drivers 72, against 16.5 pA for the array. A gated periphery would be needed to reach it.

## Start-up and power-up

The macro has no feedback amplifier and no self-biased block, so it has no loop to be stable and nothing to start. A power-up bench ramps VDD and then VPP with RST_N low and CLK running: every write word line stays below the write device's threshold (margin 208.0 mV at tt, worst 98.1 mV at ff_hot), the storage nodes move by at most 4.9 mV during the VPP ramp, and after RST_N rises VREF reaches its tap within 2 mV in 14.7 ns at tt, worst 16.6 ns at sf_cold.

## Layout

The array with its pre-discharge row spans 60.95 by 68.88 um, on a cell pitch of 3.45 by 4.15 um. Word lines run on poly, bit lines on Metal2, and tie columns at both ends and at mid-array hold every diffusion within 14.6 um of a well tie. The drivers, latches, ladder and sequencer are not drawn. The sequencer is routed by the kit's OpenROAD flow as a separate block: 321 cells on 4450.7 um2, no route violation, setup slack +0.025 ns and hold slack +0.145 ns at the kit's slow and fast Liberty corners with a 5% derate.

![The array](gc_array_layout.png)

## Behavioural model

rtl/edram16x16_model.sv holds `edram16x16`, with the macro's ports: the sequencer's RTL around a real-number core. Each storage node decays as dSN/dt = -I(SN)/C(SN), where I is the leakage at the park and at the opposite data, weighted by the write duty that the traffic gives its column, and C comes from the storage node's charge curve. A read compares each bit's RBL level at SAE in the column's worst case with the mode's tap and returns 1, 0, or X where it clears neither by the offset budget of 30 mV. Reads that break the timing or the MODE rule also return X. The core reads its parameters at time 0 from `+model_params=FILE`; the model bench writes that file from block simulations at each corner.

## Banks

`make bank BANK_WORDS=N` (N a multiple of 16, from 32) writes a bank of N/16 macros to build/bank/: a netlist with a write decode and a read multiplexer of kit cells, a SystemVerilog view around the model, and the drawn arrays placed in a row at a 61.13 um pitch (the kit's DRC found no error in a run by hand, not in CI; the periphery is not drawn). The bank's address is A[3+u:0] with u = log2(N/16). Each macro keeps its own sequencer and is refresh-free on its own. A macro that is not written reads, so its read word lines pulse on every access, at an estimated 0.2 mW each at 200 MHz (not simulated).

## Not met and not shown

- Standby leakage misses its stretch limit at every corner, from 134.7 pA a bit at ss_cold to 6688 pA at ff_hot.
- The 3-sigma sense margin over 20 samples is -3.65 mV at ff_hot (`signoff sim signoff/edram.toml column --corner ff_hot --samples 20` on commit c6b1f91), where signoff judges it at tt alone.
- Of the crossed corners, which the locked corners leave out, the column bench has run on the sampled references at ff (1.32 V, 70 C) with slow passives alone, where the 3-sigma sense margin is -1.20 mV (commit 56e0b2a).
- No bench writes at once after RST_N rises, and no bench holds a row being read at the clock rate.
