# purl-pair datasheet

purl-pair is a 256-bit single-port SRAM macro for SKY130, built from nfet_01v8 and pfet_01v8 devices for a 1.62 to 1.98 V supply and -40 to 125 C. Its array holds 16 by 16 7T cells. Rows 2p and 2p+1 form pair p, and the seventh device of each cell, an nfet gated by CTRL, can join the two cells of a column into one 14T cell. In normal mode you store 32 words of 8 bits. In dependable mode you store 16 words, and every read sees nearly twice the cell ratio, so the read margin holds when the supply sags or the die runs hot or cold. You trade half the capacity for that margin at run time, through the mode sequencer that comes with the macro.

Every figure below names the run that made it and says whether it comes from the model, the schematic or the extracted macro. "Extracted macro" means the whole drawn macro, extracted with capacitance. The sign-off runs are those of `.ci/run` on a fresh clone (`signoff run` on `signoff/purl_pair.toml`, `signoff/column_slice.toml` and `signoff/macro.toml`), with fixed seeds and 30 mismatch samples where a row asks for them.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | The rising edge starts an access. The input latches are transparent while CLK is low and close after the rising edge |
| EN | in | Access enable, sampled at the rising edge |
| WE | in | Write (1) or read (0) |
| A[4:0] | in | A[0] column in the bit, A[1] row in the pair (ignored while PAIR is high), A[4:2] pair |
| D[7:0] | in | Write data |
| Q[7:0] | out | Data of the last read, held through writes and idle cycles |
| PAIR | in | Dependable addressing: a write raises both wordlines of the pair, WLB 0.24 ns (ff_cold) to 0.55 ns (ss_hot) after WLA, and a read raises WLA only |
| LINK | in | Raises CTRL on every pair and links the two cells of each column |
| VDD, VSS | supply | 1.62 to 1.98 V |

Q drives a kit inverter and 10 fF of wire in every bench. The benches drive the inputs through sky130_fd_sc_hd buffers (buf_8 on CLK, buf_2 elsewhere).

## Modes

| PAIR | LINK | Mode | Words | A write raises | A read raises |
|---|---|---|---|---|---|
| 0 | 0 | normal | 32 | the addressed row | the addressed row |
| 1 | 1 | dependable | 16 | WLA, then WLB | WLA |

Two wordlines of a pair must never rise over rows that hold unequal data, and LINK must never rise over them, because both cells of every such column are then lost. PAIR and LINK therefore change only in a cycle with EN low, and dependable mode is entered only after every row A word has been copied to its row B word. You should not drive the mode pins yourself. Connect the macro to the sequencer below, which does the copy and holds your accesses while it runs.

## Using the sequencer

`rtl/sequencer.sv` sits between your controller and the macro. It owns EN, WE, A, D, PAIR and LINK, launches them on the falling edge of CLK, and takes Q back on the falling edge after a read.

| Port | Direction | Function |
|---|---|---|
| clk, rst_n | in | The macro's CLK, and reset, asserted low |
| valid, write, address[4:0], data[7:0] | in | One access request, held until it is taken |
| ready | out | High in a cycle in which a request is taken. Low from a mode request until the mode has changed |
| mode_request | in | 1 asks for dependable mode, 0 for normal mode |
| mode_active | out | 1 while the macro is in dependable mode |
| read_data[7:0] | out | Data of your last read, valid from the second rising edge after the read was taken and held until your next read |
| EN, WE, A, D, PAIR, LINK | out | To the macro's pins |
| Q[7:0] | in | From the macro |

A request is taken at the falling edge of a cycle in which ready is high, so your valid, write, address and data must be stable from half a cycle after the rising edge. read_data is loaded at the falling edge after the macro latched the read, so you can take it from the second rising edge after the request was taken, and it holds until your next read. ready is registered, so it is still high in the cycle in which mode_request rises, and an access that you present in that cycle is taken in the old mode.

To enter dependable mode, raise mode_request and keep it high. The sequencer finishes the access in flight, drops ready, reads each row A word and writes it to its row B word (16 reads and 16 writes, 32 cycles), then spends one cycle with EN low in which PAIR and LINK rise together. mode_active and ready rise in the next cycle. Entry takes 34 cycles, 680 ns at 50 MHz. It overwrites every row B word (A[1] = 1) with its row A word, so the 16 row B words of normal mode are lost, and the dependable words start with the data of the row A words. In dependable mode address[1] is ignored, so a write to a row B address writes the pair word. To leave, lower mode_request. The sequencer spends one cycle with EN low in which PAIR and LINK fall, and rows A and B then hold the same data. A request that you hold through either change is taken once the new mode has begun, and the copy reads never change read_data.

rst_n may fall at any time. One falling-edge flop samples the fall, and a second one, a cycle later, takes the decision and clears every register of the sequencer at once, so EN, WE, A, D, PAIR and LINK all drop together just after the second falling edge after rst_n falls (the third if the fall lands in the first flop's setup window), one to two cycles. An access launched before then completes. The rise of rst_n must meet the recovery and removal of the release synchroniser against the rising edge of clk, and ready then rises at the third rising edge after it; a rise that misses them releases reset one cycle later. At power-up with rst_n held low the pins are unknown until the sequencer's second falling edge and hold their reset values from then on, so clock the sequencer for at least two cycles under reset before the macro's first rising edge. A reset in the middle of entry leaves the macro in normal mode, which is safe because rows A and B are then used separately. The row A words are intact, and each row B word already copied holds its row A word.

## Timing

All timing is at 50 MHz (20 ns cycle), with the reference edge the 50% point of CLK at the pin.

| Corner | Process, supply, temperature | Read access (ns) | Input setup, schematic latches (ns) | Input hold, schematic latches (ns) |
|---|---|---|---|---|
| tt | tt, 1.80 V, 27 C | 2.84 | 0.307 | -0.048 |
| ss_cold | ss, 1.62 V, -40 C | 4.30 | 0.478 | -0.039 |
| ss_hot | ss, 1.62 V, 125 C | 4.22 | 0.459 | -0.068 |
| ff_cold | ff, 1.98 V, -40 C | 2.05 | 0.224 | -0.029 |
| sf_hot | sf, 1.62 V, 125 C | 3.45 | 0.377 | -0.037 |

Read access runs from the clock edge to the last crossing of half supply by any bit of Q before the next edge, the worst of three reads that toggle every bit, from the `read` bench on the extracted macro in the sign-off run. A read counts only if Q holds the expected word at the next rising edge, so a glitch that ends on the wrong word fails it. The specification bounds it at 5 ns at the slow corner. Setup and hold are the schematic latches' figures, not the drawn macro's: the worst over all 17 inputs and both data edges from `make latch-timing`, whose deck holds the schematic input latches and timing block with the drawn wiring on the latched data lines and WEN alone. There the latched EN, WE, A, PAIR and LINK lines carry only their gates, and PRE_N, SEL and SAE fixed capacitors. In the extracted macro those latched lines carry 19.8 to 53.9 fF of wiring (WE the most), and the input latch's keeper takes its feedback from that line, so the drawn macro needs more setup than the table gives. With that wiring added to a copy of the deck as grounded capacitors, hand runs gave 0.517 ns of setup at tt and 0.977 ns at ss_cold, on WE. That copy still leaves out the coupling between neighbouring latched lines, so its figures are not the drawn macro's either, and the drawn macro's setup and hold have not been measured. Drive the inputs from the sequencer, which launches them on the falling edge, half a cycle before the rising edge that latches them, and holds them half a cycle after it. The cycle is 20 ns in every bench, and no shorter cycle has been run.

## Power

Average power at 50 MHz with alternating reads and writes of changing words is 291.9 uW at tt, 1.8 V and 27 C (`power` bench, extracted macro, sign-off run). This misses the specification's 200 uW, and the row stands in the pending list. By block (`make energy`, extracted macro, hand run) the timing block draws 96.6 uW, the precharge of the bitlines 87.4 uW, the input latches 35.5 uW, the output latches 32.2 uW, the row periphery 25.4 uW and the sense amplifiers and write drivers 13.0 uW. At ss_cold the macro drew 246.6 uW before the last power changes (hand run). An earlier figure of 176.5 uW came from estimated wire loads, not from the drawn macro.

## Write margin

A write must flip its cell well inside the wordline pulse that the control path gives. The `write` bench writes one cell in normal mode and a linked pair in dependable mode, both directions, through the drawn write path (extracted slice, its write driver and mux leg) with the control path's pulse and WLB lag at the corner, the control path's lines loaded with their drawn wiring from the extracted macro, and gives the time from the wordline's 50% rise to the flip of the storage nodes as a share of the pulse. The figures are mean plus three sigma of 30 mismatch samples. The project holds them to at most 70% at fs_hot and fs_cold (slow nMOS and fast pMOS at 1.62 V), the write-worst skew. The sign-off run gave 22.8% and 42.3% at fs_hot, and a hand run of the final timing block 21.7% and 40.2% at fs_cold. The locked corners have not been run with the drawn line loads. The `control` bench gives write pulses of 1.20 ns at tt, 1.81 ns at ss_cold, 1.84 ns at ss_hot, 0.84 ns at ff_cold, 1.49 ns at sf_hot and 1.54 ns at fs_hot (schematic).

In dependable mode cell B usually follows cell A through the link before WLB rises, so the figure is the later of the two cells' flips. The pattern also ran at fs_hot and fs_cold, through the sequencer with nominal devices, with 0 errors (`make crossings`), on the extracted slice with estimated wire loads; it has not been run there on the extracted macro.

## Read margins

Read SNM is the largest square of the butterfly, with the loops broken, taken on cell A alone in normal mode and on the linked pair with WLA only in dependable mode. The figures are mean minus three sigma of 30 mismatch samples on the schematic (`snm` bench in the sign-off run).

| Corner | Normal mode (mV) | Dependable mode (mV) | Gain |
|---|---|---|---|
| tt | 215.9 | 351.6 | 1.63 |
| ss_cold | 247.4 | 344.6 | 1.39 |
| ss_hot | 225.4 | 330.2 | 1.46 |
| ff_cold | 199.7 | 364.8 | 1.83 |
| sf_hot | 108.9 | 236.4 | 2.17 |

The specification asks for at least 50 mV in normal mode at the worst corner and at least 1.25 times that in dependable mode at the same corner. The supply at which the read SNM reaches zero, mean plus three sigma of 30 samples at ss_cold, is 0.454 V in normal mode and 0.431 V in dependable mode (`vmin` bench, schematic). The specification's stretch aim of a 100 mV lower supply in dependable mode is not met, because below about 0.5 V the read SNM falls to the hold SNM in both modes.

The sense amplifier's input offset, mean plus and minus three sigma of 30 samples, lies within -20.7 to +21.9 mV at every corner, the widest at tt (`offset` bench, schematic), within the specification's 40 mV. The bitline split at sense enable is at least 1043.5 mV, at ss_hot, and reaches 1639.9 mV at ff_cold (`read` bench, extracted macro).

## Corners and results

All results below come from the sign-off run of `.ci/run` on a fresh clone, of commit 129734e, which ended in SIGNOFF PASS for `column_slice` and `macro` and in SIGNOFF OPEN for `purl_pair`: the power row is missed and pending.

| Row | Limit | Result | Worst corner | Source |
|---|---|---|---|---|
| Pattern bit errors, both modes, every quiet cell checked | 0 bits | 0 at every corner | all five | extracted macro, driven through the sequencer |
| Read access | at most 5 ns | 4.30 ns | ss_cold | extracted macro |
| Bitline split at sense enable | at least 100 mV | 1043.5 mV | ss_hot | extracted macro |
| Average power, tt | at most 200 uW | 291.9 uW, not met | tt | extracted macro |
| Sense amplifier offset, three sigma | within 40 mV | -20.7 to +21.9 mV | tt | schematic |
| Normal-mode read SNM, mean minus three sigma | at least 50 mV | 108.9 mV | sf_hot | schematic |
| Dependable-mode read SNM, mean minus three sigma | at least 1.25 times normal | 1.39 times (344.6 mV) | ss_cold | schematic |
| Model access against transistors | within 15% | 12.2% | ff_cold | model and extracted macro |
| Model split at sense enable, tt | at least 100 mV | 1585.9 mV | tt | model |
| Sequencer bench, reset test | 0 failures, 0 unknown outputs | 0 and 0 | one run | logic, Icarus |
| Sequencer flow, sky130_fd_sc_hd | 0 violations, no negative slack | 0 violations, setup 0.955 ns, hold 0.214 ns | slow and fast together | OpenROAD |
| Normal-mode write, share of the wordline pulse, mean plus three sigma (project row) | at most 70% | 22.8% | fs_hot | extracted slice, schematic control path with drawn line loads |
| Dependable-mode write of a linked pair, the same (project row) | at most 70% | 42.3% | fs_hot | extracted slice, schematic control path with drawn line loads |
| Macro bench bit errors (project row) | 0 bits | 0 in 18 reads | tt | extracted macro |

The locked corners are tt (1.8 V, 27 C), ss at 1.62 V and both -40 and 125 C, ff at 1.98 V and -40 C, and sf (fast nMOS, slow pMOS) at 1.62 V and 125 C, the read-SNM corner. Every block's shortest bench also ran once at fs_hot, fs_cold, ff_hot_low, ff_hot and sf_cold (`make -j5 crossings`, recorded in the design notes).

## The model

`model/purl_pair_model.sv` is a real-number SystemVerilog model of the macro for timing budgets and logic benches. A read raises its wordline after `WORDLINE_NS`, the bitline split grows as the cell current over the bitline capacitance and stops at the supply, the latch resolves at `SENSE_ENABLE_NS` if the split exceeds the offset, and Q follows after the output delay of its edge plus a regeneration term. The model marks both cells of a pair column unknown when LINK is high over unequal rows or a write raises both wordlines over them, and loses every word when an input moves inside the latch window. The `model` bench takes every parameter at the corner from block runs (the control path in the whole extracted macro, one extracted bit tile with the other bits' drawn wiring) and compares the model's read access with the macro's. In the sign-off run the model's access came within 8.6% (ss_cold) to 12.2% (ff_cold) of the transistors' at the five locked corners, and its split at sense enable was 1585.9 mV at tt. The `model` bench also runs ten fixed-seed mismatch samples of the sense amplifier and senses at the offset's mean plus three sigma (22.9 to 24.4 mV across the locked corners), and it takes the latch window from the `latch_timing` deck at the corner, which is the schematic latches' window and narrower than the drawn macro's (see Timing). A few values are constants, each named in `benches/model.py` with its reason: the gate loads of the other seven bits in the column run, estimated from the leaves; the 0.2 ns window on which the bit is timed when the control path senses earlier; the ten offset seeds; and the 20 ns cycle. The logic benches run the model with its default offset of 40 mV and window of 0.35 and 0.05 ns. The model does not time writes against the write pulse, so it cannot show a write failure. `make -j5 march`, a hand run outside CI, is a check of addressing and modes on the model, not evidence at the corner, since the model's splits stay far above its offset: March C- over every word in both modes and two backgrounds with unequal rows A and B through entry and exit gave 0 failures at all five corners' parameters, and its directed checks of the link and pair-write rules passed.

## Layout

![The drawn macro, control block at the bottom, row periphery at the left of the array](figures/purl_pair.png)

The macro is drawn in Magic and measures 93.465 by 160.73 um (15,023 um2), 58.7 um2 a bit. `make layout` writes its GDS and its abstract LEF (`lef write -hide`) under `build/layout/`. The control block (timing and the 17 input latches) stands on the bottom edge, with a routing channel above it. The output latch row, one latch under each bit, carries the eight bit tiles, each the column slice and an odd column at 9.2 um. The row periphery stands at the left of the array, with a wordline driver at each pair's 7.5 um. WL and CTRL run across the array on metal3 with a via stack to every cell's pad, so that a wordline's poly stays inside its cell.

| Pins | Layer | Position on the bottom edge (x in um) |
|---|---|---|
| D0 to D7 | metal3 | 2.0, 2.8, 8.8, 9.6, 15.6, 16.4, 22.4, 23.2 |
| A1 to A4 | metal3 | 29.2, 30.0, 36.0, 36.8 |
| PAIR, LINK | metal3 | 42.8, 43.6 |
| EN, A0, WE | metal3 | 49.6, 50.4, 56.4 |
| CLK | metal3 | 63.2 |
| Q0 to Q7 | metal3 | 73.0 to 77.9 at 0.7 |
| VSS | metal4 straps over the full height | 0.5 and 23.6 + 9.2b |
| VDD | metal4 straps over the full height | 1.2 and 24.4 + 9.2b |

Each signal pin is a 0.33 by 0.8 um metal3 pad. The LEF marks as pin only the foot of each supply strap, up to its first via, and the rest of the strap as blockage, so a flow's grid connects near the bottom edge.

For comparison, the OpenRAM macros of the kit on this machine are 32 times larger and dual-ported: sky130_sram_1kbyte_1rw1r_32x256_8 takes 23.3 um2 a bit and sky130_sram_2kbyte_1rw1r_32x512_8 17.4 um2. At 256 bits the periphery of purl-pair takes most of its area, since its 7T cell alone is 4.6 by 3.75 um (17.25 um2) under logic rules.

In `signoff/macro.toml` the macro and each tile have zero DRC errors in KLayout's and Magic's decks and an LVS match, the LEF check passes, and the `macro` bench reads back with 0 errors in 18 reads at tt. It writes a 0 and a 1 into every column in each mode at 50 MHz on the extracted macro, with PAIR and LINK raised in a cycle with EN low, raises all 16 wordlines, reads row B alone after the dependable writes and judges Q 5 ns after each edge. Every bench of `signoff/purl_pair.toml` that holds the macro runs it whole and extracted.

![The corner where the row periphery, the latch row and the first bit tiles meet](figures/purl_pair_corner.png)

The column slice on its own, `layout/column_slice.tcl`, keeps its own sign-off configuration: zero DRC errors in both decks, an LVS match of 131 devices and 38 ports, and 0 errors in 56 reads at all five corners on its extracted netlist (`slice` bench).

## Plots

![Butterflies of cell A alone and of the linked pair at tt](figures/butterfly_tt.png)

![Read access and bitline split against corner, transistors with the extracted macro and the model](figures/corners.png)

![A read of a stored 1 at tt](figures/read_tt.png)

`make plots` draws these from the sign-off run (the model's ss_cold and ss_hot points from hand runs, see the README): the butterflies from the first mismatch sample of the `snm` bench at tt (schematic), the corner curves from the `read` and `model` benches, and the read waveform from the `read` bench at tt (extracted macro).
