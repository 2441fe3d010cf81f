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

Every figure below comes from one `signoff run signoff/purl_pair.toml` (the sign-off step of `make check`, fixed seeds), on the schematic: leaf cells from xschem with the kit's junction areas, hand-written SPICE above them and estimated wire loads. Nothing is drawn or extracted yet, so the rows that the specification holds to the extracted slice are met on the schematic only. Mismatch rows take 30 samples a corner, and their figure is the mean minus or plus three sigma.

| Row | Limit | Result | Worst corner |
|---|---|---|---|
| Pattern bit errors at typical, both modes (`function_tt`) | 0 bits | 0 | tt |
| Pattern bit errors, both modes, every corner (`bit_errors`) | 0 bits | 0 at each of the five corners | all |
| Read access, clock edge to latched output | at most 5 ns | 1.50 ns (1.45 ns at ss_hot) | ss_cold |
| Bitline split at sense enable | at least 100 mV | 675 mV (930 to 1227 mV elsewhere) | ss_hot |
| Average power at 50 MHz, alternating reads and writes | at most 200 uW | 195.8 uW | tt |
| Sense amplifier offset, mean plus and minus three sigma | within 40 mV | -20.7 to +22.9 mV (sigma 7.3 mV) | tt |
| Normal-mode read SNM, mean minus three sigma | at least 50 mV | 108.9 mV (200 to 247 mV elsewhere) | sf_hot |
| Dependable-mode read SNM, mean minus three sigma | at least 62.5 mV and 1.25 times normal | 236.4 mV, 2.17 times normal | sf_hot |
| Dependable over normal read SNM, at each corner | at least 1.25 | 1.39 at ss_cold, 1.46 at ss_hot, 1.63 at tt, 1.83 at ff_cold, 2.17 at sf_hot | ss_cold |
| Supply where read SNM reaches zero, mean plus three sigma (stretch) | at most 1.62 V | 0.454 V normal, 0.431 V dependable | ss_cold |
| Gain of that supply, normal minus dependable (stretch aim 0.1 V) | none | 0.023 V, the aim is not met | ss_cold |

Every pattern run also compares every wordline and CTRL line with the mode table in each cycle, and counts no error at any corner. The planted slip that swaps the bitcell's pulldown and access widths is caught: it brings the normal-mode SNM at sf_hot to 21.8 mV. The model, the sequencer, the drawn slice and the datasheet are not built yet, and their rows stand in `signoff/pending`.

Runs by hand at the crossings fs_hot and fs_cold (slow nMOS, fast pMOS, 1.62 V) gave 0 pattern errors and splits of 585 and 752 mV, on the schematic (see `doc/design_notes.rst`).

The whole of `.ci/run` took 26 to 27 minutes on 8 cores in two runs on fresh clones, of which the specification's benches took 26 minutes, led by the five pattern runs of 15 to 26 minutes each (ff_cold is the longest). On a slower 8-core machine a later run on a fresh clone took 43 minutes, of which the benches took 2558 s, led by the pattern runs of 28 to 43 minutes (ff_cold again the longest, against the bench's limit of 60 minutes).

![Butterflies of one cell at tt, from the snm bench](doc/figures/butterfly_tt.png)

![A read of a stored 1 at tt, from the read bench](doc/figures/read_tt.png)

The two plots come from `make plots`, which draws them with `measure/plots.py` from the last sign-off run (sample 1 of the snm bench at tt, and the read bench at tt).

## Running it

You need the tools of this machine: xschem, ngspice, Python 3 with NumPy and pytest (and matplotlib for `make plots`), and `signoff`, the sign-off command, which judges every figure against the specification's limits. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every miss on the pending list, `signoff/pending`.

```
make demo     # netlists the cells and runs the pattern at the typical corner, printing its figures
make check    # builds everything from source, runs the tests and signoff run on each configuration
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
| doc/ | Design review and design notes |
