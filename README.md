# purl-pair

purl-pair is a 256-bit single-port SRAM macro for SKY130 (nfet_01v8 and pfet_01v8 only), built for a 1.62 to 1.98 V supply and -40 to 125 C. Its 16 by 16 array holds 7T cells. Rows 2p and 2p+1 form pair p, and a seventh nfet in each cell, gated by CTRL, can link the two cells of a column into one 14T cell. In normal mode the macro stores 32 words of 8 bits. In dependable mode it stores 16 pair words, and each read sees nearly twice the cell ratio, so the read margin holds when the supply sags or the die runs hot or cold. The cell follows "Bit-Error and Soft-Error Resilient 7T/14T SRAM with 150-nm FD-SOI Process", section 2, with an nfet link that conducts while CTRL is at VDD.

```
 CLK EN WE A[4:0] D[7:0] PAIR LINK
  |   |  |    |      |     |    |
 [input_latch x17]  (transparent while CLK is low)
  |          |            |          |
 [timing]  [predecoder]--[wl_driver x8]--WLA/WLB[p]--+
  | PRE_N    (static NAND)  (mode-aware)             |
  | SAE WEN                [ctrl_driver]--CTRL[p]----+
  |                                                  |
  +--> 8 x bit = column_slice (even column)  +  column (odd column)
            column: 8 pairs of bitcell7t, precharge with equalizer, colmux_leg
            column_slice: column + write_driver + sense_amp
                      |
                 [output_latch x8] --> Q[7:0]
```

## Pins and modes

The pins, the modes and the controller port of the mode sequencer are described in the datasheet, `doc/datasheet.md`. In short, the macro's inputs (CLK, EN, WE, A[4:0], D[7:0], PAIR, LINK) are latched while CLK is low, Q[7:0] holds the last word read, and PAIR and LINK together select dependable mode. You connect the macro to `rtl/sequencer.sv`, which owns those pins, copies every row A word to row B before it raises PAIR and LINK, and holds your accesses while the mode changes.

## Results

The column slice (16 cells, precharge and equalizer, mux leg, write driver and sense amplifier) is drawn by `layout/column_slice.tcl` in Magic and has its own configuration, `signoff/column_slice.toml`. In `signoff/purl_pair.toml` the extracted slice (capacitance only) runs in place of the even column of every bit, the odd columns keep estimated wire loads taken from the slice's extraction, and the pattern bench drives the macro through the sequencer in d_cosim from the controller's requests.

The whole macro is drawn: 93.465 by 160.73 um (15,023 um2, 58.7 um2 a bit, against 17.4 to 24.8 um2 a bit for the kit's OpenRAM macros sky130_sram_1kbyte_1rw1r_32x256_8, _8x1024_8 and sky130_sram_2kbyte_1rw1r_32x512_8, which hold 32 to 64 times as many bits). Each tile is drawn by its own Magic script under `layout/`: the bit tile (the slice and an odd column, 9.2 by 87.55 um), the row periphery (the predecoder and a wordline driver at each pair's 7.5 um), the control block (timing and the 17 input latches) and the output latch row; `layout/purl_pair.tcl` places them, straps WL and CTRL across the array on metal3 with a via stack to every cell's pad, puts the signal pins on metal3 at the bottom edge and VDD and VSS on metal4 straps over the full height, and writes the GDS and the abstract LEF under `build/layout/`. `signoff/macro.toml` checks the macro and every tile (zero DRC errors in both decks, LVS match, the LEF) and runs the `macro` bench on the extracted macro at tt: seven reads in both modes with 0 errors, PAIR and LINK raised in one cycle with EN low. A strap joined to its neighbour's via stack in the top script is caught by LVS. The benches of `signoff/purl_pair.toml` do not run the extracted macro yet: they keep the extracted slice in the even column of every bit and the estimated wire loads of `spice/wires.spice` elsewhere, and the model's block runs take their loads from the same estimates.

The fresh-clone `.ci/run` of the final sources ended in SIGNOFF PASS for all three configurations, purl_pair, column_slice and macro. For column_slice: zero DRC errors in KLayout's and Magic's decks, an LVS match of 131 devices and 38 ports, the `slice` bench with 0 errors in 56 reads at all five corners on the extracted netlist. For purl_pair, the figures below (fixed seeds, 30 mismatch samples where a row asks for them).

| Row | Limit | Result | Worst corner | Source |
|---|---|---|---|---|
| Pattern bit errors, both modes (`function_tt`, `bit_errors`) | 0 bits | 0 at each of the five corners | all | extracted slice, through the sequencer |
| Read access, clock edge to latched output, every word checked at the next edge | at most 5 ns | 1.76 ns (1.74 ns at ss_hot) | ss_cold | extracted slice |
| Bitline split at sense enable | at least 100 mV | 708.6 mV (up to 1021 mV elsewhere) | ss_hot | extracted slice |
| Average power at 50 MHz, alternating reads and writes | at most 200 uW | 176.5 uW | tt | extracted slice |
| Sense amplifier offset, mean plus and minus three sigma | within 40 mV | -20.1 to +22.2 mV | tt | schematic |
| Normal-mode read SNM, mean minus three sigma | at least 50 mV | 108.9 mV | sf_hot | schematic |
| Dependable-mode read SNM, mean minus three sigma | at least 1.25 times normal | 1.39 times normal (344.6 mV) | ss_cold | schematic |
| Supply where read SNM reaches zero (stretch) | gain aim 0.1 V | 0.454 V normal, 0.431 V dependable; the aim is not met | ss_cold | schematic |
| Model access against the transistors (`model_agreement`) | within 15% | 4.0% (0.9% at the least) | sf_hot | model and extracted slice |
| Model offset and latch window, from the corner's own runs | none | 22.9 to 24.4 mV, setup 0.141 to 0.342 ns | | schematic, ten fixed seeds |
| Model split at sense enable (`model_split`, project row) | at least 100 mV | 878.9 mV | tt | model |
| Sequencer bench and reset test, with reset at every phase of a falling edge | 0 failures, 0 unknown outputs | 0 and 0 | | logic, Icarus |
| Sequencer flow on sky130_fd_sc_hd, slow and fast, 5% derate | 0 violations, no negative slack | 0 violations, setup slack 0.955 ns, hold slack 0.214 ns | | OpenROAD |
| Normal-mode write, wordline rise to flip as a share of the pulse, mean plus three sigma (`write_margin_normal`, project row) | at most 70% | 22.4% | fs_hot | extracted slice, schematic control path |
| Dependable-mode write of a linked pair, the same (`write_margin_dependable`, project row) | at most 70% | 44.6% | fs_hot | extracted slice, schematic control path |

The four planted faults were caught: the bitcell with its pulldown and access widths swapped by `read_snm_normal_sf_hot` (21.8 mV), the sense enable taken ahead of the wordline enable by `model_split` (0 mV), the sequencer raising LINK with the last copy write by `sequencer_bench` (548 failed checks), and a sense-amplifier latch nfet narrowed in the layout by LVS in column_slice.

Runs outside CI are make targets, recorded in `doc/design_notes.rst`: `make -j5 crossings` (each block's shortest bench at fs_hot, fs_cold, ff_hot_low, ff_hot and sf_cold, and the pattern at fs_hot and fs_cold; 0 pattern errors), `make sweep-cell` (cell ratio and link width), `make half-select` (a half-selected linked pair during dependable writes), `make -j5 march` (a check of addressing and modes on the model: March C- and backgrounds with unequal rows A and B, both modes, with each locked corner's parameters; 0 failures) and `make -j3 latch-timing` (input setup and hold at every locked corner; at most 0.342 ns and -0.031 ns).

The whole `.ci/run` on a fresh clone of the final sources, under `/usr/bin/time -v` with an empty HOME, took 33 minutes 47 seconds of wall time on 8 cores and 160 CPU minutes (9,425 s user, 178 s system), with a largest resident size of 2.31 GB, within the project's cap of 220 CPU minutes. By the times of their run folders the benches took, in minutes: pattern 81 (13.3 to 15.1 a corner, 24.0 at ff_cold), model 23 (7.8 at ff_cold), read 10.5, vmin 10.7, offset 8.5, write 5.4, snm 3.6, power 2.2, flow 1.5, the sequencer under a minute, the purl_pair faults 10.5, and for macro.toml the `macro` bench 3.5 at tt on the extracted macro and its checks and fault under a minute. No bench came near half its limit (the pattern's 24.0 of 100 minutes at ff_cold). An earlier fresh-clone run of the same circuit and benches on a slower machine took 348 CPU minutes and 1 hour 5 minutes of wall time, every bench 1.7 to 2.4 times as long for the same number of time points, so this figure depends on the machine. The pattern at ff_cold is the longest run because Newton needs about 7 iterations a time point there (a hand run of its deck: 16,432 points, 116,299 iterations, 1,354 s of transient analysis) against about 5 at tt (see the design notes).

![Butterflies of one cell at tt, from the snm bench](doc/figures/butterfly_tt.png)

![Read access and bitline split against corner, transistors and model](doc/figures/corners.png)

![A read of a stored 1 at tt, from the read bench](doc/figures/read_tt.png)

![The drawn macro](doc/figures/purl_pair.png)

![The corner where the row periphery, the latch row and the first bit tiles meet](doc/figures/purl_pair_corner.png)

![The drawn column slice, periphery at the left](doc/figures/column_slice.png)

![Periphery and first two pairs of the slice](doc/figures/column_slice_detail.png)

`make plots RUNS=...` draws the first three from a sign-off run's folder (these come from the fresh-clone CI run: the snm bench at tt on the schematic, the read and model benches on the extracted slice) and the layout pictures from the drawn slice.

## Running it

You need the tools of this machine: xschem, ngspice, Magic, netgen, KLayout, Icarus Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`, by default /opt/orfs/flow), Python 3 with NumPy and pytest (and matplotlib for `make plots`), and `signoff`, the sign-off command, which judges every figure against the specification's limits. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every miss on the pending list, `signoff/pending`, which `make check` prints first. It is now empty.

```
make demo     # netlists the cells and runs the pattern at the typical corner, printing its figures
make check    # builds everything from source, runs the tests and signoff run on the three configurations
```

`.ci/run` installs what the checks use from Debian's packages (xschem, ngspice, Magic, netgen, KLayout, Icarus Verilog), checks that Yosys, OpenROAD and the flow are present, and calls `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells as xschem schematics, with the reason for each size beside the device |
| spice/ | Hand-written levels above the leaves, from the pair to the macro, and the estimated wire loads |
| benches/ | ngspice testbenches, the model bench with its block runs, the Icarus benches of the sequencer and model, and a few block benches for hand runs |
| measure/ | Sequences, stimuli and measurements in Python |
| tests/ | Tests of the measurements, their cases and the planted faults |
| rtl/ | The mode sequencer in SystemVerilog |
| model/ | The real-number SystemVerilog model of the macro |
| flow/ | The sequencer's OpenROAD flow configuration, constraints and runner |
| signoff/ | The sign-off configurations, the locked limits and the pending list |
| layout/ | The Magic scripts that draw the column slice and the macro's tiles, their shared procedures, and the picture script |
| doc/ | Datasheet, design review and design notes |
