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

The macro is drawn whole in Magic, tile by tile, and every bench of `signoff/purl_pair.toml` that holds it runs the whole drawn macro, extracted with capacitance (the `pattern`, `read`, `power` and `macro` benches, and the model's control and transistor runs). The model's column run holds the extracted bit tile, and the `write` bench, which holds only part of the macro, takes each line's drawn wiring from the extracted macro. The `latch_timing` deck carries drawn wiring on the latched data lines and WEN only, so its setup and hold are the schematic input latches' and not the drawn macro's (datasheet, Timing). The column slice (16 cells, precharge and equalizer, mux leg, write driver and sense amplifier) keeps its own configuration, `signoff/column_slice.toml`.

The macro measures 93.465 by 160.73 um (15,023 um2, 58.7 um2 a bit, against 17.4 to 24.8 um2 a bit for the kit's OpenRAM macros sky130_sram_1kbyte_1rw1r_32x256_8, _8x1024_8 and sky130_sram_2kbyte_1rw1r_32x512_8, which hold 32 to 64 times as many bits). Each tile is drawn by its own Magic script under `layout/`: the bit tile (the slice and an odd column, 9.2 by 87.55 um), the row periphery (the predecoder and a wordline driver at each pair's 7.5 um), the control block (timing and the 17 input latches) and the output latch row; `layout/purl_pair.tcl` places them, straps WL and CTRL across the array on metal3 with a via stack to every cell's pad, puts the signal pins on metal3 at the bottom edge and VDD and VSS on metal4 straps over the full height, and writes the GDS and the abstract LEF under `build/layout/`. `signoff/macro.toml` checks the macro and every tile (zero DRC errors in both decks, LVS match, the LEF) and runs the `macro` bench on the extracted macro at tt: 29 cycles that write a 0 and a 1 into every column in each mode, raise all 16 wordlines, read row B alone after the dependable writes and judge Q 5 ns after each edge. A strap joined to its neighbour's via stack in the top script is caught by LVS.

The figures below come from the fresh-clone `.ci/run` of commit 129734e (fixed seeds, 30 mismatch samples where a row asks for them), with the whole extracted macro in every macro bench. It ended in SIGNOFF PASS for column_slice and macro and in SIGNOFF OPEN for purl_pair, whose only open row is power, which stands in the pending list; all three planted faults of purl_pair were caught.

| Row | Limit | Result | Worst corner | Source |
|---|---|---|---|---|
| Pattern bit errors, both modes, with every quiet cell checked (`function_tt`, `bit_errors`) | 0 bits | 0 at each of the five corners | all | extracted macro, through the sequencer |
| Read access, clock edge to latched output, every word checked at the next edge | at most 5 ns | 4.30 ns (4.22 ns at ss_hot) | ss_cold | extracted macro |
| Bitline split at sense enable | at least 100 mV | 1043.5 mV (up to 1639.9 mV elsewhere) | ss_hot | extracted macro |
| Average power at 50 MHz, alternating reads and writes | at most 200 uW | 291.9 uW, not met (pending) | tt | extracted macro |
| Sense amplifier offset, mean plus and minus three sigma | within 40 mV | -20.7 to +21.9 mV | tt | schematic |
| Normal-mode read SNM, mean minus three sigma | at least 50 mV | 108.9 mV | sf_hot | schematic |
| Dependable-mode read SNM, mean minus three sigma | at least 1.25 times normal | 1.39 times normal (344.6 mV) | ss_cold | schematic |
| Supply where read SNM reaches zero (stretch) | gain aim 0.1 V | 0.454 V normal, 0.431 V dependable; the aim is not met | ss_cold | schematic |
| Model access against the transistors (`model_agreement`) | within 15% | 12.2% (8.6% at the least) | ff_cold | model and extracted macro |
| Model split at sense enable (`model_split`, project row) | at least 100 mV | 1585.9 mV | tt | model |
| Sequencer bench and reset test, with reset at every phase of a falling edge | 0 failures, 0 unknown outputs | 0 and 0 | | logic, Icarus |
| Sequencer flow on sky130_fd_sc_hd, slow and fast, 5% derate | 0 violations, no negative slack | 0 violations, setup slack 0.955 ns, hold slack 0.214 ns | | OpenROAD |
| Normal-mode write, wordline rise to flip as a share of the pulse, mean plus three sigma (`write_margin_normal`, project row) | at most 70% | 22.8% | fs_hot | extracted slice, schematic control path with the drawn line loads |
| Dependable-mode write of a linked pair, the same (`write_margin_dependable`, project row) | at most 70% | 42.3% | fs_hot | extracted slice, schematic control path with the drawn line loads |
| Macro bench bit errors (`macro_errors`, configuration macro) | 0 bits | 0 in 18 reads | tt | extracted macro |

Power is the open row. The estimated wire loads that the earlier sign-off used were 2 to 3 times lighter than the drawn wiring, and the drawn macro drew 311.2 uW. The `energy` bench (`make energy`) splits the extracted macro's supply by block and its wiring by net group, and three changes brought it to 291.9 uW: the timing block's write-stop and sense delays switch only in their own mode, the output latch no longer fights its own keeper, and the input latches carry less clock wiring. The timing row's own wiring holds the read wordline up about 0.8 ns at tt, so every bitline of the selected row swings by 1.5 V or more in each read, and the precharge that recharges them takes 87 uW. A compact timing row and the input latches beside what they drive are the next steps; `signoff/pending` gives the row with its figure, and the design notes give the tables and every attempt.

The sign-off run caught the bitcell with its pulldown and access widths swapped (`read_snm_normal_sf_hot`), the sequencer raising LINK with the last copy write (`sequencer_bench`), the sense-amplifier latch nfet narrowed in the slice's layout (LVS in column_slice) and the wordline strap joined to its neighbour's via stack (LVS in macro), and the sense enable taken ahead of the wordline enable (`model_split`). That slip is made in the timing schematic and in the drawn timing row, and the fault builds the layout again, since the model's control run holds the drawn macro; the fresh-clone run of 3017d73, which patched the schematic alone, did not catch it. In a hand run of the patched copy (model bench at tt) the model's split fell to 0 mV against the 100 mV of `model_split`, and the transistor read returned wrong words.

Runs outside CI are make targets, recorded in `doc/design_notes.rst`: `make energy` (power by block and wiring charge by net group on the extracted macro at tt), `make -j2 workload` (a fixed-seed random workload through the sequencer on the extracted macro at tt and ss_cold, with the quiet-cell check; 0 errors in 117 reads at both), `make -j2 read-rc` (the read at ss_cold with the macro's resistance extracted: 4.58 ns against 4.03 ns with capacitance only, before the power changes), `make -j5 crossings`, `make sweep-cell`, `make half-select`, `make -j5 march` and `make -j3 latch-timing` (the schematic input latches' setup and hold at every locked corner; at most 0.478 ns and -0.029 ns, which the drawn macro does not meet, as the datasheet's Timing section says).

The largest time step of every macro bench is bounded: 0.2 ns in the pattern and workload, 0.1 ns elsewhere. With it free, quiet cells of the extracted macro changed state within one long step. Against 0.1 ns, the pattern at 0.2 ns gave the same errors, Q samples and cell states at tt and ss_cold, but wordline pulse widths moved by up to 6% at ss_cold, so the pattern judges function and not timing, and the 0.1 ns of the timing benches has not been checked against a smaller step. The bounded step costs 1.39 times the free step's CPU time in the pattern.

The whole `.ci/run` on a fresh clone of commit 129734e, under `/usr/bin/time -v` with an empty HOME, took 70 minutes 16 seconds of wall time on 8 cores and 310 CPU minutes (18,339 s user, 231 s system), with a largest resident size of 2.49 GB, and ended with exit status 0. By the times of their run folders the purl_pair benches took, in minutes: pattern 188 (its ff_cold run 49.6), model 41.3 (five corners, its ff_cold run 14.1), read 17.8, vmin 11.6, offset 10.1, the purl_pair faults 8.6, write 6.8, power 3.8, snm 3.6 and flow 1.6. The longest single runs, the pattern at ff_cold and the model at ff_cold, took 49.6 of 100 and 14.1 of 50 minutes, so every bench stays within half its limit. The run is over the project's cap of 220 CPU minutes, and on a machine of 2 cores it would pass 120 minutes of wall time: the pattern took 81 CPU minutes with the free step on the extracted slice, 149 in the fresh-clone run of 3017d73 and 188 here with the 0.2 ns step on the extracted macro. The CI time is not brought within the cap by this change, and the pattern's step is not loosened to meet it. The architecture's order of runs that leave CI names none that exists yet, and no row of the specification leaves it.

![Butterflies of one cell at tt, from the snm bench](doc/figures/butterfly_tt.png)

![Read access and bitline split against corner, transistors and model](doc/figures/corners.png)

![A read of a stored 1 at tt, from the read bench](doc/figures/read_tt.png)

![The drawn macro](doc/figures/purl_pair.png)

![The corner where the row periphery, the latch row and the first bit tiles meet](doc/figures/purl_pair_corner.png)

![The drawn column slice, periphery at the left](doc/figures/column_slice.png)

![Periphery and first two pairs of the slice](doc/figures/column_slice_detail.png)

`make plots RUNS=...` draws the first three from a sign-off run's folder and the layout pictures from the drawn slice and macro. These come from the fresh-clone CI run of commit 3017d73 (the snm bench at tt on the schematic, the read and model benches on the extracted macro), with the model's ss_cold and ss_hot points from the hand runs after the column run's fix. The read waveform shows why the macro draws too much: the read wordline falls about 0.35 ns before SAE rises at tt, and by then the bitline has fallen to 0.13 V.

## Running it

You need the tools of this machine: xschem, ngspice, Magic, netgen, KLayout, Icarus Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`, by default /opt/orfs/flow), Python 3 with NumPy and pytest (and matplotlib for `make plots`), and `signoff`, the sign-off command, which judges every figure against the specification's limits. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every miss on the pending list, `signoff/pending`, which `make check` prints first. It now holds the power row.

```
make demo     # builds everything and runs the pattern at the typical corner on the extracted macro, printing its figures
make check    # builds everything from source, runs the tests and signoff run on the three configurations
```

`.ci/run` installs what the checks use from Debian's packages (xschem, ngspice, Magic, netgen, KLayout, Icarus Verilog), checks that Yosys, OpenROAD and the flow are present, and calls `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells as xschem schematics, with the reason for each size beside the device |
| spice/ | Hand-written levels above the leaves, from the pair to the macro |
| benches/ | ngspice testbenches, the model bench with its block runs, the Icarus benches of the sequencer and model, and a few block benches for hand runs |
| measure/ | Sequences, stimuli and measurements in Python |
| tests/ | Tests of the measurements, their cases and the planted faults |
| rtl/ | The mode sequencer in SystemVerilog |
| model/ | The real-number SystemVerilog model of the macro |
| flow/ | The sequencer's OpenROAD flow configuration, constraints and runner |
| signoff/ | The sign-off configurations, the locked limits and the pending list |
| layout/ | The Magic scripts that draw the column slice and the macro's tiles, their shared procedures, and the picture script |
| doc/ | Datasheet, design review and design notes |
