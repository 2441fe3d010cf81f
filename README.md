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

| Pin | Direction | Function |
|---|---|---|
| CLK | in | The rising edge starts an access. Inputs are latched while CLK is low |
| EN | in | Access enable |
| WE | in | Write (1) or read (0) |
| A[4:0] | in | A[0] column in the bit, A[1] row in the pair (ignored while PAIR is high), A[4:2] pair |
| D[7:0] | in | Write data |
| Q[7:0] | out | Last word read, held through writes and idle cycles |
| PAIR | in | Dependable addressing: writes raise both wordlines of the pair, reads raise WLA only |
| LINK | in | Raises CTRL on every pair, linking the cells of each pair |
| VDD, VSS | supply | 1.62 to 1.98 V |

PAIR and LINK change only in a cycle with EN low. You enter dependable mode by reading each row A word and writing it to the row B word of the same pair (16 reads and 16 writes in normal addressing), then raising PAIR and LINK together in a cycle with EN low. Two wordlines must never rise over rows that hold unequal data, and LINK must never rise over them, because both cells of every such column are then lost. To leave, lower PAIR and LINK in a cycle with EN low. Rows A and B then hold the same data.

## Results

The column slice (16 cells, precharge and equalizer, mux leg, write driver and sense amplifier) is drawn by `layout/column_slice.tcl` in Magic and has its own configuration, `signoff/column_slice.toml`. Its last `signoff run` before the final commit ended in SIGNOFF PASS: zero DRC errors in KLayout's and Magic's decks, an LVS match of 131 devices and 38 ports, the `slice` bench with 0 errors in 56 reads at all five corners on the extracted netlist, and the planted layout fault (one sense-amplifier latch nfet narrowed) caught by LVS. The slice is 4.6 by 60.5 um of array over 6.0 by 26.75 um of periphery, 525 um2.

In `signoff/purl_pair.toml` the extracted slice (capacitance only) runs in place of the even column of every bit, and the odd columns keep estimated wire loads taken from the slice's extraction. The figures below come from `signoff sim` runs of each bench on the final circuit with the extracted slice in place (fixed seeds, 30 mismatch samples where a row asks for them). The fresh-clone CI run below met every one of these rows.

| Row | Limit | Result, extracted slice in place | Worst corner |
|---|---|---|---|
| Pattern bit errors, both modes (`function_tt`, `bit_errors`) | 0 bits | 0 at each of the five corners | all |
| Read access, clock edge to latched output | at most 5 ns | 1.77 ns (0.86 ns at ff_cold, 1.21 ns at tt) | ss_cold |
| Bitline split at sense enable | at least 100 mV | 710 mV (822 to 1016 mV elsewhere) | ss_hot |
| Average power at 50 MHz, alternating reads and writes | at most 200 uW | 176.2 uW | tt |
| Sense amplifier offset, mean plus and minus three sigma (schematic) | within 40 mV | -20.1 to +22.2 mV | tt |
| Normal-mode read SNM, mean minus three sigma (schematic) | at least 50 mV | 108.9 mV | sf_hot |
| Dependable-mode read SNM, mean minus three sigma (schematic) | at least 1.25 times normal | 236.4 mV, 2.17 times normal | sf_hot |
| Supply where read SNM reaches zero (stretch, schematic) | gain aim 0.1 V | 0.454 V normal, 0.431 V dependable; the aim is not met | ss_cold |

The SNM and vmin figures are those of the previous sign-off run, since the bitcell did not change. The model, the sequencer with its flow, the SAE and sequencer faults, the macro's input setup and hold and the datasheet are not built yet and stand in `signoff/pending`.

Runs outside CI are make targets, recorded in `doc/design_notes.rst`: `make -j5 crossings` (each block's shortest bench at fs_hot, fs_cold, ff_hot_low, ff_hot and sf_cold), `make sweep-cell` (cell ratio and link width) and `make half-select` (a half-selected linked pair during dependable writes).

Verification cost, from single `signoff sim` runs under `/usr/bin/time` on this 8-core machine with other runs beside them: a pattern run took 13.5 to 15 CPU minutes (23.9 at ff_cold, 81 in all against 165 before), a read run 1.1 to 4.7, power 2.3, offset 1.7 to 2.0 for 30 samples, and every macro run held at most 2.27 GB. The whole `.ci/run` on a fresh clone of the final circuit, under `/usr/bin/time -v` with an empty HOME, took 29 minutes 47 seconds of wall time on 8 cores and 128 CPU minutes (6,944 s user, 763 s system), with a largest resident size of 2.26 GB; it ended in SIGNOFF PASS for column_slice and SIGNOFF OPEN for purl_pair, with only the pending parts open.

![Butterflies of one cell at tt, from the snm bench](doc/figures/butterfly_tt.png)

![A read of a stored 1 at tt, from the read bench](doc/figures/read_tt.png)

![The drawn column slice, periphery at the left](doc/figures/column_slice.png)

![Periphery and first two pairs of the slice](doc/figures/column_slice_detail.png)

The first two plots come from `make plots` (the snm and read benches of an earlier sign-off run at tt, on the schematic); the layout plots come from `make layout-png`.

## Running it

You need the tools of this machine: xschem, ngspice, Magic, netgen, KLayout, Python 3 with NumPy and pytest (and matplotlib for `make plots`), and `signoff`, the sign-off command, which judges every figure against the specification's limits. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every miss on the pending list, `signoff/pending`.

```
make demo     # netlists the cells and runs the pattern at the typical corner, printing its figures
make check    # builds everything from source, runs the tests and signoff run on both configurations
```

`.ci/run` installs what the checks use and calls `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells as xschem schematics, with the reason for each size beside the device |
| spice/ | Hand-written levels above the leaves, from the pair to the macro, and the estimated wire loads |
| benches/ | ngspice testbenches, one for each locked bench and a few block benches for hand runs |
| measure/ | Sequences, stimuli and measurements in Python |
| tests/ | Tests of the measurements, their cases and the planted faults |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| layout/ | The Magic script that draws the column slice, and its picture script |
| doc/ | Design review and design notes |
