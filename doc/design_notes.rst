Design notes
============

Each entry is a design failure met on the way, with its cause and its fix. Every figure names the bench and corner that gave it, and all of them come from the schematic unless an entry says otherwise.

Bitcell and pair
----------------

The cell uses pulldowns of 0.55 um, access devices and pullups of 0.42 um and a link of 1.8 um, all at L = 0.15 um. The cell ratio is 1.31, and the link is about 3.3 times as wide as a pulldown, which gives an effective dependable ratio of about 1.77 times the cell's.

Butterfly lobes under-reported
   The first rule that splits the butterfly into its two lobes took the first of several equally good split points, and so reported one lobe too small on read-disturbed curves. It now takes the split that gives the largest sum of both lobes. The read-disturbed cases in ``tests/test_butterfly.py`` cover it.

Kit buffers fail at the lowest supplies
   In the ``vmin`` bench at ss_cold, near 0.44 V, ``sky130_fd_sc_hd__buf_2`` drove WL and CTRL only to 0.19 to 0.24 V, so both modes gave the same SNM. The ``vmin`` bench feeds WLA, WLB and CTRL through 1 kOhm from DC sources instead. The ``snm`` bench keeps the buffers, which give full levels from 1.62 V up.

Samples without a zero crossing
   A first 30-sample ``vmin`` run at ss_cold, sweeping down to 0.1 V, lost 4 samples whose SNM stayed above zero, and the post script failed the run as it must. The sweep now goes down to 0.04 V. Four samples still failed, because their SNM rose again by a few millivolts one step above the first empty point, and the crossing search then gave up and reported no crossing. It now takes the last supply that still holds a margin in that case, which bounds the crossing from above by one 20 mV step.

No dependable gain in the supply at which SNM reaches zero
   The stretch aim of a 0.1 V lower zero-SNM supply in dependable mode is not met. In the sign-off run at ss_cold, 30 samples gave mean plus three sigma of 0.454 V in normal mode and 0.431 V in dependable mode, a gain of 0.023 V. Below about 0.5 V the access device works in subthreshold as a weak source follower and hardly lifts the '0' node, so the read SNM falls to the hold SNM in both modes, and the link cannot lower it further. The cell is left as it is, since the read-SNM rows and their gains hold with margin at every corner.

Column periphery
----------------

StrongARM offset too large
   A StrongARM latch with an nMOS input pair of 2/0.5 um at a common mode near VDD has about 1.4 V of overdrive and little gain ahead of the latch, so a 20 mV shift on a latch nfet moved the offset by 0.82 of it, and the ``offset`` bench gave 28 mV of sigma at tt. Longer latch nfets made it worse, because gate-source coupling from the inner nodes inverted the decision (-38 mV with no mismatch). The sense amplifier is now a voltage latch whose SO and SO_N nodes are charged from the data lines through pfet switches while SAE is low. Its 2/0.5 um latch nfets set the offset directly, and the bench gives about 5.5 mV of sigma.

Offset search never ended
   Vectors made with ``let`` vanish when each ``tran`` opens a new plot, so the bisection's bounds were lost and the loop never ended. The bounds now live in ``set`` variables, and the loop is a bounded ``repeat 9``.

No write at fs_hot
   With a 3 um write driver stack and a 2 um mux nfet, the bitline stopped at 0.28 V against two held cell pullups at fs, 1.62 V, 125 C. Stacks of 4 um and a 3 um mux nfet write in 0.45 ns there.

Slow falling output
   A 0.42/0.3 um keeper pfet in the output latch made SAE to Q 0.48 ns falling against 0.26 ns rising at tt. A 0.84/0.15 um keeper with 1.5 um set and reset stacks gives 0.39 and 0.34 ns.

Control and timing
------------------

Slow precharge release
   Timed from the PWL source, CLK to PRE_N was 0.62 ns at ss_cold, because the pin's own buffer adds 0.32 ns with the clock load of 17 latches. The PRE_N driver was widened to 1.5/3 um, the clock gate to 1.26 um and the latch clock load halved, which gives 0.30 ns from the macro pin.

WEN fell before the wordline
   The write driver let go 0.15 ns before the wordline closed at tt, because the wordline's fall runs through six gates. A chain of three long-channel inverters now holds WEN until after the wordline falls (0.5 ns at tt).

Write pulse too long
   Four stages at L = 1 um gave a 2.8 ns write pulse at ss_cold. Two stages at L = 0.7 um give 2.1 ns.

Read wordline on past SAE
   In the ``control`` bench the read wordline fell 0.31 ns after SAE at tt and 0.23 ns at ff_cold, so a read bitline ended near 0.35 V. The fall path was the slow one: the 0.84 um pull-ups of the predecoder's enable gates and of the wordline drivers' NAND gates each charge a large inverter, and took 0.15 and 0.22 ns where the rise took 0.13 and 0.12 ns. These pull-ups are now 2 um, and the enable inverters' nfets 2.5 um, so the wordline falls as fast as it rises. The read stop still comes from the second replica stage, so WLEN keeps the width that gave exactly one pulse per access at every corner. SAE now comes from SENSE through two more inverters, the first with a 0.42/1.2 um nfet, so that it fires as the wordline falls. In the ``read`` bench (schematic) the wordline is now 0.33 ns wide at tt (0.48 ns before), 0.24 ns at ff_cold and 0.51 ns at ss_hot, and SAE reaches 50% between 0.00 and 0.04 ns after the wordline's fall at the five locked corners. Every raised wordline of the ``pattern`` bench still reaches the supply at every corner. The ``control`` bench gives exactly one WLEN, SAE and wordline pulse per access at the five locked corners and the five crossings, with the wordline falling between 0.01 ns before and 0.06 ns after SAE, and the write pulse shortens from 1.28 to 1.10 ns at tt and from 0.91 to 0.77 ns at ff_cold.

WLB lag at fast corners
   The 0.3 to 0.5 ns lag of WLB in dependable writes comes from two long-channel inverters, whose delay spreads by about 2.2 times over the corners. With the final predecoder and drivers the ``control`` bench measured 0.240 ns at ff_cold, 0.354 ns at tt, 0.446 ns at sf_hot, 0.535 ns at ss_cold and 0.545 ns at ss_hot, with dependable write pulses of 0.77, 1.10, 1.38, 1.69 and 1.66 ns. The dependable writes of the ``pattern`` bench pass at every locked corner with this lag, but a lag that follows the bitline's fall would hold the plan's window everywhere.

Macro
-----

Bitline split of a volt at sense enable
   The plan assumed 30 to 60 uA of cell current into 25 to 35 fF of bitline. The first integrated ``read`` run at tt gave a split of 1.14 V at SAE, with the bitline falling at about 3.8 V/ns, and 202 uW in the ``power`` bench, over the 200 uW limit. The cell reads well over 100 uA at 1.8 V, and the sense amplifier's inner nodes sit on the data lines before SAE. The two inverters of the sense window were removed, so SAE follows the replica of the wordline path directly. The ``read`` bench then gave 1.02 V at tt and 0.97 V at sf_hot, so the split row holds by a wide margin.

Read wordline lost at ff_cold
   To save power, the read wordline was first stopped from the first replica stage, which gave 198 uW. The WLEN pulse was then only about three gate delays wide, and in the ``pattern`` bench at ff_cold one dependable read (cycle 134, pair 2) raised no wordline at all, which gave 8 bit errors and 1 wordline error. The other four corners had none. The read wordline is stopped from the second replica stage again, which the ``control`` bench had shown to give exactly one pulse per access at ten corners with the earlier window, and again at tt, ss_cold, ff_cold and ss_hot with the final one, and the power is saved elsewhere: the write driver's two enable devices became one foot shared by both sides, since only one side conducts at a time, which halves the gate load on WEN. The ``power`` bench gives 195.8 uW at tt with both changes, which leaves little margin for the extracted slice.

Sense amplifier offset after the shared foot
   The ``offset`` bench, which holds D low with the write driver idle on the data lines, moved from -16.4 to +17.1 mV (sigma 5.6 mV) to -20.7 to +22.9 mV (sigma 7.3 mV) at tt when the foot became shared. While WEN is low, the data device that is on now hangs three junctions on its data line rather than two, so the idle driver loads DL and DLB less evenly, but no run has yet isolated the cause of the larger sigma. The row holds with 17 mV to spare, so the foot is kept for its power, and the loading is to be looked at again with the drawn slice.

Output latch current during writes
   The ``power`` bench, run with each block on its own supply, put 51.4 uW of the first macro's 195.8 uW in the eight output latches, 1.5 pJ in each write cycle against 0.5 pJ in a read. During a write SAE stays low, so SO and SO_N follow the data lines through the sense amplifier's pfet switches, and the side that the write driver pulls down stops near 0.8 V until precharge returns at the clock fall. The set and reset inverters read that level and conducted about 100 uA in all for 9 ns. The set and reset gates are now NOR gates of SO_N (SO) and a local SAE_N, so they are held low with no path from VDD while SAE is low, and they drive single 1 um set devices instead of two-device stacks with an SAE foot. Each latch then loads SAE with 1.5 um of gate rather than 3 um, and the load on SO and SO_N is unchanged (1.68 um). The output latches now take 17.7 uW.

   .. list-table:: Power at tt by block (``power`` bench, schematic, estimated wire loads)
      :header-rows: 1

      * - Block
        - First macro (uW)
        - After the changes (uW)
      * - Input latches
        - 10.0
        - 10.0
      * - Timing
        - 44.0
        - 44.2
      * - Predecoder and wordline drivers
        - 14.1
        - 16.4
      * - Columns (cells, precharge, mux legs)
        - 67.1
        - 61.0
      * - Sense amplifiers and write drivers
        - 9.2
        - 8.2
      * - Output latches
        - 51.4
        - 17.7
      * - Total
        - 195.8
        - 157.6

   Each block is fed from its own supply in a copy of the bench, which gives 157.6 uW in all, and the ``power`` bench itself gives 157.4 uW. With the drawn slice extracted in place of every even column, the ``power`` bench gives 176.2 uW at tt.

Input latch clock load
   The CLK pins of the latches are driven from the bench's own supply, so of the clock only the 17 local CLKN inverters count in the macro's power. Dropping the CLKN-gated keeper pfet, with a 0.42/0.5 um keeper pfet left always on, halves the CLKN load, but the ``power`` bench moved by only 0.35 uW at tt, and the always-on keeper made the operating point at ff_cold fall back from dynamic to true gmin stepping (2165 iterations instead of 1022). Dropping the CLK-gated keeper nfet as well, with a 0.42/1 um keeper nfet always on, left the input stage unable to overwrite the latch at tt (297 uW in the latches, reads lost). Every clocked device is already at minimum size, so the latch is kept as it was.

CTRL droop while a linked pair is written
   With minimum final inverters in the CTRL driver, the first ``pattern`` runs showed CTRL of pairs 5 and 6 dipping to 94.6% of VDD at ss_cold and overshooting to 2.06 V at ff_cold while their cells flipped under the link gates. The final inverters are now 4 um pfets and 2 um nfets.

Short wordline pulses missed by the checker
   The first pattern checker read the waveforms on a 0.2 ns grid and so saw read wordlines peak at 1.59 to 1.80 V at ff_cold, and one at 1.67 V at tt, short of the 95% level. The deck now writes the simulator's own time points, on which every read wordline reaches its level.

Clock edges after 1 us without their rise time
   The stimulus writer printed PWL times with four significant digits, so past 1000 ns every 0.1 ns edge rounded onto its own start, and ngspice warned 673 times in each ``pattern`` run of non-increasing PWL times (the pins then switched as steps into the kit buffers). The writer now prints times with fixed decimals, and a test checks that every pin's times rise strictly and that the last clock edge keeps its 0.1 ns rise. The ``pattern`` bench at tt gave 0 errors again with the edges restored (``signoff sim`` by hand, schematic); the other corners ran in the next CI run.

Measures in the control section
   Results of ``.meas`` lines in the netlist are not vectors in a ``.control`` section that runs ``tran`` itself, so later ``let`` lines failed. The benches use ``meas`` in the control section, with the half supply taken from ``.csparam``.

Run time
   An 8-cycle slice of the pattern took 72 s at tt and 66 s at ss_cold, and the whole 146-cycle pattern 15 minutes at tt with other runs beside it. The KLU solver (``options = "klu"``) cut a ``read`` run from 108 s to 66 s, so every bench uses it. Decks keep ``tran`` steps of 0.1 to 0.2 ns, since the step is also ngspice's largest time step. On a slower machine the same 8-cycle slice took 256 s at tt, of which ngspice spent 183 s expanding the subcircuits and parameters of the kit's models, and the whole pattern took 23 minutes at tt alone and 28 to 43 minutes in a CI run, ff_cold the longest. A largest step of 1 ns rather than 0.2 ns saved only 5% of that slice (241 s), most of which was the model expansion, so the decks first kept 0.2 ns. The whole pattern, counted below, shows otherwise.

Operating point at ff_cold
   In one CI run the ``read`` bench took 17.5 minutes at ff_cold against 3.1 to 5.5 minutes at the other corners, and the model bench's transistor read took as long again. Its operating point, with the array set by initial conditions, falls back to dynamic gmin stepping at ff_cold (and at ss_cold), and neither ``itl1=500`` nor the default sparse solver in place of KLU avoided the stepping. On a later machine the stepping completes within the first minute. There a hand run of the read at ff_cold (``signoff sim ... read --corner ff_cold``) took 268 s of user time with 1,521 accepted time points, and in the following fresh-clone CI run the read took 5.8 minutes at ff_cold and 1.5 to 1.9 at the other corners, every bench 1.7 to 2.4 times faster than in the earlier run. The earlier 17.5 minutes were the earlier machine's, not a fault of the deck. A hand run with both storage nodes of every cell set by ``.ic`` (1,024 in place of 512) went through the same gmin stepping and was no faster, so the bench keeps one node a cell.

   The parse of a macro deck is short when ngspice skips its model checks, as signoff's start-up file asks (``ng_nomodcheck``): about 8 s of subcircuit and parameter expansion for the pattern deck. A deck run by hand without that file spends about 170 s there checking the parameters of every expanded model.

Pattern time points
   The ``pattern`` deck was run with a stop at every cycle and ``rusage`` printed at each (first macro, schematic, user time, with other runs beside it). With the 0.2 ns step, each cycle took 145 accepted and 12 rejected points and 665 Newton iterations at tt, and 160, 14 and 980 at ff_cold, and about 75 of the points of every cycle were steps of exactly 0.2 ns between the clock and input events. With ``tran 0.2n 2960n 0 5n`` a cycle takes 85 points and 490 iterations at tt and 95 points and 780 iterations at ff_cold, and the run 602 s instead of 917 s at tt and 1018 s instead of 1435 s at ff_cold. Both runs gave 0 errors at both corners, every Q sample equal, and the same lowest peak of a raised wordline (1.8025 V at tt, 1.9806 and 1.9801 V at ff_cold). No single wordline peak moved by more than 29 mV, and every check has a margin of at least 90 mV. Every pin corner is a breakpoint, so no input event can be stepped over.

   ff_cold costs more than tt because Newton needs about 8 iterations a point there against 6 at tt, mostly in the first nanosecond of each access, and not because it takes more points. A probe that saved every node through two reads at ff_cold found points that alternate from one to the next, the ringing of the trapezoidal rule, on CLKN of the 17 input latches, on the stack nodes of the SAE gate and on two decoder nodes. Removing it did not help: a 450 ns read took 19,856 iterations with the trapezoidal rule, 20,831 with ``method=gear`` and 21,352 with ``xmu=0.4``, and ``itl4`` of 20 or 50 changed nothing, so the decks keep ngspice's defaults. Over the first 40 cycles at ff_cold the extracted slice took as many points and iterations as the schematic, and about 15% more time.

   The first 400 ns of the pattern at tt (1,596 points, 7,886 iterations with the defaults) were run again with one option changed each. ``method=gear`` took 2,309 points and 10,777 iterations, ``bypass=1`` and ``noopiter`` changed nothing, ``abstol=1e-10`` and ``vntol=1e-4`` changed nothing, and ``reltol=2e-3`` took 1,279 points and about 10% less time. ``chgtol=1e-13`` halved the points (801) and removed almost every rejected step, but that charge tolerance is larger than the charge of a cell's storage node (about 2 fF at 1.8 V), so it would stop the step control from seeing those nodes at all. The decks keep the defaults. The whole pattern at ff_cold took 16,432 points (2,979 rejected) and 116,299 iterations, about 7 a point against 5 at tt, in 1,354 s of transient analysis.

Array contents by initial conditions
   The ``read`` bench sets every cell by ``.ic`` (without ``uic``) instead of writing its column first, so it runs 130 ns rather than 450 ns. One node a cell is set: ngspice spends about 0.24 s of matrix loading on 512 ``.ic`` nodes in every iteration of the operating point (206 s against 7 s for 863 iterations at ff_cold), and at ff_cold the operating point needs about 1,000 iterations of gmin stepping. With one node a cell the bench takes 69 to 95 s at four corners and 280 s at ff_cold, with the extracted slice. The figures match the written column: 992.0 against 992.4 mV of split and 1.1659 against 1.1660 ns at tt, and 1105.7 against 1105.8 mV at ff_cold (schematic). The even column's storage nodes carry the extracted slice's flattened names (``xcolumn_xpair0_qa``), so a run with ``--schematic`` needs ``python3 -m measure.stimulus read FILE --schematic``, and a name that does not exist stops ngspice with an error. ``.nodeset`` does not serve, because the gmin stepping forgets it and the cells come out of the operating point at 0.85 V. The ``pattern`` and ``power`` benches write every cell that they read and keep no ``.ic``, since each ``.ic`` would cost minutes of operating point at ff_cold.

Wire loads
----------

The first schematics carried estimated wire loads as plain capacitors, one subcircuit for each kind of line, so that a drawn block could drop its own. They were 2 to 3 times lighter than the drawn wiring (each wordline 12 fF against 27.5, SAE 23 against 63, PRE_N 21 against 54, and nothing on the latched inputs and WLEN, which carry 21 to 51 fF), and the ``power`` bench gave 176.5 uW with them against 311.2 uW on the whole extracted macro. They are gone. The ``pattern``, ``read``, ``power`` and ``macro`` benches and the model's control and transistor runs hold the whole extracted macro, and the model's column run the extracted bit tile. The block benches ``write`` and ``periphery``, which hold only part of the macro, take each line's drawn wiring from the extracted macro, less the one slice that they hold, as a capacitor, and ``latch_timing`` takes it on the latched data lines and WEN only: ``make`` extracts the macro and the slice (``signoff extract``) and ``measure/drawn_loads.py`` writes the values, so they follow the layout. The kit has no wire capacitor, and its MIM capacitor is not a model of a wire.

   With these loads the ``write`` bench gave 24.5% and 45.4% at fs_hot (30 samples, before the timing change below), against 22.4% and 44.6% with the estimates. The model's control run on the extracted macro at tt put the wordline 0.97 ns and SAE 2.02 ns after CLK, and the model came within 11.3% of the transistors' 2.654 ns access at tt (hand run).

Crossings
---------

These runs were made by hand with ``signoff sim``, outside CI, on the schematic. The pattern gave 0 errors at fs_hot and fs_cold (slow nMOS, fast pMOS, 1.62 V), the worst case for writes and for two-cell dependable writes. The read bench gave a split of 585 mV and an access of 1.28 ns at fs_hot, and 752 mV and 1.24 ns at fs_cold, so the weakest-cell corner keeps more than twice the planned 250 mV. The power bench gave 300.5 uW at ff_hot (ff, 1.98 V, 125 C), which no row bounds. These runs came before the drawn slice; the crossings of the final circuit, every block's shortest bench at all five, are recorded under Review runs below.

Write margin
------------

The ``write`` bench writes pair 0 of the drawn slice, extracted, through its own write driver and mux leg, with the odd column's precharge, mux leg and bitline wire beside it. The wordline pulse and the WLB lag come from the control path at the corner: the timing block, the predecoder, pair 0's wordline driver and the CTRL driver, with CLK through a kit buffer. The rest of the macro loads each control line as capacitance, the input charge of the leaves that it drives over the supply plus the drawn wiring of the other seven slices. Each sample makes four short runs from initial conditions (a write of 1 and of 0 into row A alone, then the same into the linked pair with PAIR and LINK high), and it prints the time from the wordline's 50% rise to the crossing of the storage nodes as a share of the wordline pulse, the worse direction of each mode. In dependable mode the time runs from WLA's rise to the later of the two cells' flips, over WLA's pulse. A run in which a wordline does not pulse, a cell does not flip, a flip is lost or a normal write disturbs row B exits with an error. The project's rows ``write_margin_normal`` and ``write_margin_dependable`` hold mean plus three sigma of 30 samples to at most 70% at fs_hot and fs_cold, the slow-nMOS, fast-pMOS crossings.

.. list-table::
   :header-rows: 1

   * - Corner
     - Normal, mean plus three sigma (%)
     - Dependable, mean plus three sigma (%)
     - Wordline pulse (ns)
     - WLB lag (ns)
   * - fs_hot
     - 22.4
     - 44.6
     - 1.39
     - 0.450
   * - fs_cold
     - 20.2
     - 40.4
     - 1.37
     - 0.420
   * - tt
     - 15.6
     - 28.6
     - 1.115
     - 0.355
   * - ss_cold
     - 17.6
     - 27.8
     - 1.715
     - 0.539
   * - ss_hot
     - 18.2
     - 40.5
     - 1.679
     - 0.548
   * - ff_cold
     - 14.3
     - 24.7
     - 0.784
     - 0.239
   * - sf_hot
     - 13.1
     - 22.5
     - 1.394
     - 0.447

The figures come from hand runs of ``signoff sim signoff/purl_pair.toml write`` with 30 samples at each corner (extracted slice, schematic control path). The worst samples were 20.9% (normal) and 44.0% (dependable) at fs_hot. At every corner but fs, cell B of a linked pair flips through the link 60 to 190 ps before WLB rises; at fs_hot it flips about 77 ps after WLB, so there the dependable figure is mostly the lag plus cell B's own write. A sample takes 10.7 to 13.5 CPU seconds, most of it in the 400 devices of the control path and the slice.

Write bench too slow
   The first deck loaded every line with real leaves, ran one 100 ns transient with a fixed 20 ps step and took 112 CPU seconds a sample. The other bits' loads became capacitors, the inputs sit at their rails for each write, and each write is its own 11 ns run.

Wordline pulse short by 8%
   With ngspice's default truncation tolerance the write bench gave a wordline pulse of 1.279 ns at tt against 1.386 ns with a 10 ps step. ``option trtol=1`` brings it within 0.6%. The option must come after ``reset``, which drops it, and with it placed before the pulse came out at 1.317 ns.

Drawn slice
-----------

The column slice is drawn by ``layout/column_slice.tcl`` under logic rules. A cell is 4.6 um wide and 3.75 um tall, and a linked pair 7.5 um, so the 16 cells take 4.6 by 60.5 um. The two 1.8 um link devices of a pair sit side by side on the boundary between its cells under one CTRL gate, which sets the cell width. Cell B is cell A turned by 180 degrees, so each link joins two storage nodes on the same bitline side, as the pair's schematic requires. The periphery below the array is 6.0 by 26.75 um: precharge and equalizer, mux leg, write driver, then the sense amplifier with its two latch nfets side by side in one orientation between two dummies whose terminals all sit on VSS. The slice covers 525 um\ :sup:`2`.

Poly contacts missing
   Magic accepts no layer named ``polycontact`` and paints nothing, with no error, so a gate contact painted under that name is simply absent. The script paints ``pc``, and LVS of the array and of the whole slice matches the schematic.

Array cell named like a kit cell
   Magic looks for a cell in the kit's libraries before it creates one, and the kit's SRAM macros hold a cell named ``bitcell_array``, so a new cell of that name would not start empty. The array is named ``column_array``.

Bitline wiring far above the wire loads
   The schematic's wire loads give each bitline 5 fF and each data line 2 fF, but the first drawn slice carried much more. Summed over every capacitor that touches a net in the netlist from ``signoff extract``, the wiring was 14.0 fF on BL, 15.8 fF on BLB, 4.6 fF on DL and 4.5 fF on DLB, which put the extracted slice's power well over its row. Most of it came from the 0.32 um metal2 bitlines, which ran 0.8 um or less from the array's metal2 VSS and VDD straps and crossed a full-width metal1 rail in every cell. The bitlines and data lines are now minimum-width (0.14 um) metal2. The supply straps run on metal4 between the bitlines, each VDD rail stops short of the far bitline, and VSS reaches the strap at each pair boundary through one mcon on the shared source li, so the VSS rails no longer cross the bitlines. Each bitline contact is stacked (licon, mcon and via1 on one spot), and the periphery drops one via on each contacted region rather than running metal1 and metal2 along it. The extracted wiring is now 9.6 fF on BL and BLB, 2.98 fF on DL and 2.90 fF on DLB, and the wordlines, CTRL lines and storage nodes each carry less than before. The cell and the slice keep their sizes.

   The bitlines stay near twice their wire load. A bare 0.14 um metal2 line as long as the drawn bitline (65.5 um) extracts at 5.2 fF over substrate under the same rules, and the array alone, with its 16 contacts, link devices and the remaining crossings, gives 7.7 fF on BL. A much lower figure therefore needs a shorter bitline, not a different drawing of this one.

Drawn macro
-----------

The macro is drawn in tiles, each by a short Magic script of its own under ``layout/``, and each checked in ``signoff/macro.toml`` for DRC in both decks and LVS against its own level in ``spice/``. The cell, pair, stack and array procedures sit in ``layout/cell.tcl`` and the slice's periphery in ``layout/slice.tcl``, so that ``column_slice.tcl`` and ``bit.tcl`` share them.

.. list-table::
   :header-rows: 1

   * - Tile
     - Script
     - Size (um)
     - Holds
   * - bit_tile
     - ``layout/bit.tcl``
     - 9.2 by 87.55
     - the column slice and an odd column (its 8 pairs, precharge and mux leg), DL and DLB shared, 250 devices
   * - row_periphery
     - ``layout/row_periphery.tcl``
     - 16.9 by 75.8
     - the predecoder, a wordline driver and the pair's CTRL inverter in each 7.5 um pair row, the rest of the predecoder below the array, 216 devices
   * - control
     - ``layout/control.tcl``
     - 72.4 by 34.45
     - the 17 input latches in two facing rows and the timing block's 30 stages in one row above them, 287 devices
   * - output_latches
     - ``layout/output_latches.tcl``
     - 73.6 by 13.58
     - eight output latches at 9.2 um, one under each bit tile, 144 devices

The areas that ``signoff run signoff/macro.toml`` prints are 805 um\ :sup:`2` for the bit tile, 1,281 for the row periphery, 2,494 for the control block and 999 for the output latches. The top, ``layout/purl_pair.tcl``, places the control block on the bottom edge, a routing channel of 29 metal3 tracks at 0.7 um above it, the output latch row on the channel with the eight bit tiles on it, and the row periphery at the left of the array. PRE_N, SEL, SEL_N, WEN and SAE leave the last bit tile on metal1 and come down metal2 at the right of the array, each bit's D comes down on metal3 through the latch row, and the Q lines drop beside the control block. The macro is 93.465 by 160.73 um, and its LVS matches 2,647 devices and 28 ports. The ``macro`` bench took 3.4 CPU minutes at tt on the extracted macro (2.7 on the schematic).

D corners notched on metal3
   Where each bit's D run turned a corner, both metal3 pieces stopped at the other's centre line and left a 0.15 um notch (16 m3.1 errors in KLayout, 8 in Magic). Each piece now runs half a width past the corner.

Metal3 pads under the minimum area
   The first 0.33 by 0.5 um pin pads and the metal3 pads of the control block's supply stacks were under 0.24 um\ :sup:`2` (28 m3.6 errors in KLayout, 88 in Magic). The pins are 0.8 um tall, and each supply stack's two vias share one 0.6 um tall pad.

Supply pins of the abstract
   With ``lef write -hide`` Magic marks a strap as pin only up to its first via and the rest as blockage, so the LEF gives VDD and VSS as pins near the bottom edge (up to 36 um on the bit straps, 6 to 14 um on the left pair) and a flow's grid can connect only there. This is not mended.

CTRL gates of neighbouring columns too close
   The cell's CTRL gate ran from 0.095 to 4.505 um in its 4.6 um frame, which left 0.19 um between the gates of neighbouring columns against the 0.21 um poly spacing. The gate now runs to both cell edges and merges with its neighbour's, which is the same net. The slice stays in SIGNOFF PASS, and the extracted slice moves the write and read figures by less than 0.1% (``write`` at fs_hot 22.45% and 44.60%, ``read`` at ss_cold 1.763 ns and 949.2 mV, hand runs).

Supply stacks in the way of the wordline straps
   The array's VSS stacks at the pair boundaries and the VDD stack on the lower rail stood 0.085 um from where the metal3 wordline and CTRL straps must run, against the 0.3 um metal3 spacing. The VSS via2 and via3 now sit 1.35 um up from the boundary on a metal2 run, and the lower-rail VDD stack 0.46 um down. Two bit tiles abutted with every strap and stack drawn have no DRC error and match in LVS.

Periphery of the odd column drawn into the array
   After ``getcell`` Magic's current cell was the selected ``column_array``, so the odd column's precharge, mux leg and labels landed in the shared array cell, which grew to 13.8 um. The script clears the selection and loads ``bit_tile`` before it draws.

Layout fault lost its context
   Moving the procedures out of ``column_slice.tcl`` left the narrowed-latch patch without its context, and the slice's fault check failed with a rejected hunk. The latch widths are set in ``column_slice.tcl`` again and the patch is rewritten against it.

Shared supply rail of two row-periphery rows
   Two pair rows share each supply rail. The tap's li on the VDD rail at -7.0 um stopped where the lower row ended, while the mirrored row dropped its VDD li onto the rail further right, giving four li.3 errors. The tap and the lower row's n-well now run the whole shared length. The taps first also started 0.1 um inside the n-well, under the 0.18 um overlap (41 diff/tap.10 errors), and start 0.2 um inside.

Predecoder lost its VSS port
   xschem continues the predecoder's long ``.subckt`` line on a commented ``*+ VSS`` line, which the gathering ``sed`` of the Makefile dropped, so the tile's LVS saw 19 ports against 20. The gather now turns ``*+`` into a continuation line.

Vias painted at cut size
   Magic's via layers are painted with their surround, so vias painted at the cut size gave 490 "no room for contacts" messages when the GDS was written, and no DRC error in Magic. The latch tiles paint via1, via2 and via3 at 0.26, 0.28 and 0.32 um.

Input latch pull-ups twice as wide
   Four pfets of each input latch are 0.42 um wide, but a diffusion strip had one width for all its gates, so they were drawn at 0.84 um and LVS failed on their size. Each gate of a strip now takes its own width, with the diffusion stepping 0.2 um clear of the narrower gate's poly.

Metal2 channel clashes in the latch tiles
   The latch tiles join their gates through a metal1 channel with a track a net, the order written out in each script, and a check in the script stops the build when two metal2 lines of different nets come too close. It stopped on two RESET pads of the same net 0.085 um apart on one track (16 met2.2 errors in Magic, bridged now) and on a latch output beside the line of pre_n (the six timing outputs now leave past the end of the row). A via1 without its metal1 pad under a jogged gate contact gave 34 via.5a errors, and the tap implant 0.09 um outside the block moved in with the bottom rail.

Macro bench
   The ``macro`` bench of ``signoff/macro.toml`` runs 29 cycles at 50 MHz on the whole extracted macro, with the array set by initial conditions. In normal mode it writes and restores row 0's even word and row 15's odd word, reading rows 1 and 14 while their pairs differ. PAIR and LINK then rise in a cycle with EN low, and four dependable writes follow, each read back through row A. After PAIR and LINK fall, the bench reads each written pair's row B alone and reads the two pairs not yet reached. Every column receives a 0 and a 1 in each mode, each write flips every cell that it reaches, all 16 wordlines rise, and every read inverts every bit of Q. Q is judged 5 ns after each rising edge, at the access limit, and ``tests/test_macro_sequence.py`` checks this coverage. On the extracted macro at tt the bench found 0 errors in 18 reads, with Q at its rail 3.20 ns after the edge (515 CPU seconds, 2.31 GB). At ss_cold, outside its row, it also found 0 errors, with Q at its rail after 4.74 ns.

Read with resistance extracted
   ``make read-rc`` runs the ``read`` bench at ss_cold with the macro extracted with resistance and capacitance (``benches/purl_pair_rc.toml``) and with capacitance only. Most of the added access comes from the control path: SAE rises 0.45 ns later and WL0 0.29 ns later, while SAE to Q grows by about 0.1 ns. With resistance, each saved bitline node is the piece of the net that keeps its name, at one cell of the column rather than at the sense amplifier. The resistive run took 54 CPU minutes against 2 for capacitance only, so it stays outside CI.

   .. list-table:: Read at ss_cold on the extracted macro, before the power changes
      :header-rows: 1

      * - Figure
        - Capacitance only
        - Resistance and capacitance
        - Change
      * - Read access (ns)
        - 4.026
        - 4.582
        - +0.555
      * - Split at SAE (mV)
        - 1334.5
        - 1316.0
        - -18.5

Power of the drawn macro
------------------------

The ``energy`` bench (``make energy``, outside CI) runs the ``power`` bench's cycles on the whole extracted macro with the transistors of each block behind a 1 ohm sense resistor of their own, so that the supply current splits by block, and keeps every node. ``measure/energy.py`` tells a transistor's block by the flattened schematic path in the name of its drain or source net (the precharge devices apart from the columns), and sums for each extracted net its capacitance, a coupling capacitor counted on both of its nets, times the supply times the sum of its rises over the ten cycles. The wiring figures are therefore the charge of the drawn wiring alone, without the devices' own gate and junction capacitance, and they count a coupling capacitor twice where both of its nets rise. Pins driven from the bench's supply are left out. The precharge overlap is the precharge devices' energy while a wordline is above a tenth of the supply and PRE_N is below three quarters of it.

.. list-table:: Power by block at tt on the whole extracted macro (``energy`` bench, hand runs)
   :header-rows: 1

   * - Block
     - Before any change (uW)
     - After the changes below (uW)
     - Budget (uW)
   * - Timing (delay chain, WLEN, SAE, PRE_N, WEN and SEL drivers)
     - 105.4
     - 96.6
     - 25
   * - Precharge (recharge of the bitlines)
     - 87.9
     - 87.4
     - 62 with the columns
   * - Columns (cells and mux legs)
     - 1.9
     - 1.6
     -
   * - Input latches
     - 38.3
     - 35.5
     - 18
   * - Output latches
     - 38.2
     - 32.2
     - 18
   * - Row periphery (predecoder, wordline and CTRL drivers)
     - 25.3
     - 25.4
     - 20
   * - Sense amplifiers and write drivers
     - 13.1
     - 13.0
     - 25
   * - Total
     - 310.2
     - 292.0
     - 168

.. list-table:: Charge of the drawn wiring by net group at tt, the same runs
   :header-rows: 1

   * - Net group
     - Before (uW)
     - After (uW)
   * - Bitlines
     - 34.5
     - 34.4
   * - Timing block inside
     - 32.7
     - 28.3
   * - Latched inputs
     - 19.6
     - 20.6
   * - Data lines and sense nodes
     - 16.8
     - 16.6
   * - Input latches inside
     - 15.2
     - 11.9
   * - PRE_N
     - 9.5
     - 9.5
   * - Output latches inside
     - 9.4
     - 9.3
   * - SEL and SEL_N
     - 7.0
     - 7.0
   * - WLEN
     - 6.3
     - 6.4
   * - Row periphery inside
     - 5.7
     - 5.7
   * - Wordlines
     - 5.7
     - 5.6
   * - SAE
     - 5.5
     - 5.6
   * - Q outputs
     - not counted
     - 4.8
   * - WEN
     - 2.8
     - 2.7
   * - Sense amplifiers and write drivers inside
     - 2.2
     - 2.2
   * - Cell nodes
     - 0.9
     - 0.9
   * - CTRL lines
     - 0.1
     - 0.1
   * - Other
     - 2.9
     - 3.0
   * - Total
     - 176.9
     - 174.6

The first run read the Q outputs inside the macro's instance, where the saved voltages are those of the bench's nets, so it left them out. The bench now follows each port to the net outside the instance.

No precharge current flowed against a raised wordline at tt (0 uW), because the read wordline falls 0.24 ns before SAE and precharge returns only at the falling clock edge. The wiring inside the timing block and on its outputs (PRE_N, SEL, SEL_N, WLEN, SAE, WEN) accounts for 64 of its 105 uW. The timing channel of the control tile runs 33 nets on metal1 tracks 0.4 um apart, and each stage reaches its track on metal2 across the tracks below it, so every internal node carries 6 to 17 fF where the schematic gave it 2 to 3 fF, and PRE_N and SEL couple by 15.5 fF along their parallel tracks. Doubling that channel's track pitch was tried on the tile alone and made the timing nets heavier in all (272 to 303 fF), because the stages' metal2 runs to their tracks grew longer, so the pitch was kept.

The same wiring slows the replica chain against the wordline path. In the model's control run on the extracted macro at tt the wordline rises 0.97 ns after CLK and SAE 2.02 ns after it, where the schematic gave 0.35 ns from wordline to SAE, and the read wordline falls 0.24 ns before SAE. The read wordline then stays up about 0.8 ns, and every bitline of the selected row, the selected and the half-selected column alike, falls by 1.5 V or more in each read (``energy`` run at tt: the selected odd column's bitline to 0.30 V, the even column's to 0.0 V). The precharge then draws about the same 1.8 pJ after a read as after a write.

At ss_cold (1.62 V) the same bench gave 246.6 uW before any change, again with no precharge current against a raised wordline.

Each change below was run on the whole extracted macro and is kept only where every row still held. The ``power`` bench gives 291.5 uW at tt with all of them (hand run), against the specification's 200 uW and the aim of 180 uW, so the ``power`` row stands in the pending list with that figure.

Timing channel pitch
   The timing channel's tracks were spread from 0.4 to 0.8 um on the control tile alone. The timing nets' extracted wiring rose from 272 to 303 fF in all, because each stage's metal2 run to its track grew longer, and the tile grew from 34.45 to 46.85 um. The pitch was kept.

Write and sense delays running in every access
   The write stop chain (WR1, WRITE_STOP and three long-channel inverters) and the sense delay (SENSE_D, SENSE_LATE) followed SENSE in every access, so the chain of the other mode switched too, with slow edges in long-channel stages. WR1 is now a NAND of SENSE, WE and CLK, and SENSE_D a NAND of SENSE, WE_N and CLK, so each switches only in its own mode. CLK is in both because SENSE stays high for the replica's reset time after the clock fall while the mode latch already passes the next mode; gated by the mode alone, each chain still fired once at every change of mode. SENSE_D's long nfet went from 1.2 to 1.0 um to keep SAE at the wordline fall with the two devices added in series. The ``power`` bench on the whole extracted macro at tt gives 291.9 uW against 300.3 uW with the previous timing block (same tree otherwise, hand runs). With the timing block on its own supply in a copy of the ``power`` bench (schematic), the block draws 38.2 uW against 41.0 uW. The ``control`` bench gives exactly one WLEN, SAE and wordline pulse per access at the five locked corners and fs_hot, with the wordline falling between 0.049 ns before and 0.011 ns after SAE, write pulses 9 to 12% longer than before (1.20 ns at tt, 0.84 ns at ff_cold), and the same WEN hold and WLB lag. The ``write`` bench gives 22.9% and 42.3% at fs_hot and 21.7% and 40.2% at fs_cold (mean plus three sigma of 30 samples). On the whole extracted macro the ``read`` bench gives 4.304 ns and 1321 mV at ss_cold, 4.217 ns and 1043.5 mV at ss_hot and 3.575 ns and 910.1 mV at fs_hot (hand runs).

Minimum delay stages slowed by the drawn timing row
   A timing block with minimum long-channel stages in place of the MOS-capacitor replica and the write chain held every timing at six corners with the drawn output loads, and drew about 9 uW less. On the whole extracted macro, the read at ss_cold then gave a 2 ns wordline and 5.02 ns of access, because the tracks of the timing row load its internal nets with 10 to 16 fF each (REP 15.7, GO 13.9, WRITE_STOP 13.8, WLEN_N 11.8, KILL_N 10.1 fF), several times a minimum stage's own load. Sized for that wiring, the same block raised no read wordline in the ``control`` bench, which simulates the schematic without internal wiring. The design was not kept. A deeper cut needs the row's internal wire loads in the block benches, or a row whose internal tracks are short.

Output latch current while the pair flips
   In the ``energy`` bench on the drawn macro, extracted whole, at tt the eight output latches drew 38.2 uW, about 1.5 pJ in each read against 0.26 pJ at the fall of SAE. A bench of the extracted output latch tile, with SAE, SO and SO_N replayed from that run and the bench's Q load, split one latch's supply by device: in each read the SAE_N inverter took 33.5 fJ, the heads of the set and reset gates 34 fJ, the two keeper pfets 66 fJ and the output driver 46 fJ. The keeper pfets charge about 30 fJ of QB and QI, and the rest flowed while the 1 um set or reset nfet pulled against the 0.84 um keeper pfet that still held its node high. Each keeper pfet now stands in series with a pfet that SET (for QB) or RESET (for QI) turns off, so the pull-down flips the pair alone and is 0.64 um wide. In the tile bench the keeper pfets then took 32 fJ a read, and the ``energy`` bench gave 33.4 uW for the output latches.

Access time of the first smaller output latch
   The first resize (SAE_N pull-down 0.42 um, set and reset gates 0.84 um, output pull-down 0.65 um) brought the output latches to 31.1 uW. The tile bench at ss_cold then put Q 1.22 ns after SAE against 0.96 ns, and the ``read`` bench on the extracted macro at ss_cold gave 5.22 ns of access against the 5 ns limit. The slow edge is the fall of Q, after QB rises through the two series pfets. The SAE_N pull-down is back at 0.64 um, the full width of its strip, and the set and reset gates and the output pull-down are 1.0 um. This gives up 2.3 uW of the saving, and SAE to Q grows by 0.08 ns at ss_cold.

Input latch clock wiring
   At every fall of the clock the 17 local CLKN nets charge, 387 fJ a cycle, which is 19 uW of the input latches' 38.3 uW in the ``energy`` bench at tt. Each CLKN had 3.5 to 3.8 fF of drawn wiring: three metal2 lines and a track between a D and an X track. The nfet stack of each latch now runs in the opposite order to its pfet stack, so CLKN and CLK each drive one gate shared by both strips, and row A's CLKN track lies at the edge of the channel. CLKN wiring fell to 2.6 to 2.9 fF and the CLK pin's to 77 fF from 90 fF. Each D pin gained 1.6 fF, and each latched output 0.2 to 0.9 fF, because the keeper's Q gate has its own contact. The input latches then drew 35.6 uW (extracted macro, ``energy`` bench at tt). The clock and D pin drivers of the bench draw about 1.4 uW less than before, so none of the saving was moved onto the pins.

Row B track order
   Moving row B's Q track next to its D track, to put both CLKN tracks at the edges of the channel, brought the Q landing of each upper latch within 0.5 um of its D feed, and the layout script stopped on eight metal2 conflicts. Row B keeps its track order, with CLKN between its D and X tracks.

Coupling of the latched enable to the clock
   In the ``energy`` bench en_latched rises by 5.8 V over ten cycles in which it never toggles, from its coupling to CLK beside it in the timing channel. Moving that track away from CLK is left for a later change of the timing channel.

What is left
   The two largest items are the timing row's own wiring, which slows the replica chain so that the read wordline stays up about 0.8 ns at tt and every bitline of the selected row swings by 1.5 V or more, and the precharge that recharges them (87 uW). A compact timing row whose stages meet on short metal1, with the read wordline falling about 0.35 ns after it rises as on the schematic, would cut both. The input latches still stand in the control block, so the latched inputs still cross the macro in the routing channel (20.6 uW), and the column control lines still leave the array down its right edge beside each other. These layout steps are not done.

Real-number model
-----------------

``model/purl_pair_model.sv`` is the macro as an architect budgets it. A read raises its wordline ``WORDLINE_NS`` after the clock edge. The bitline split then grows as the cell current over the bitline capacitance and stops at the supply. At ``SENSE_ENABLE_NS`` the latch resolves if the split exceeds the offset, and Q follows after ``OUTPUT_RISE_NS`` or ``OUTPUT_FALL_NS`` plus ``REGENERATION_NS`` times ln(VDD / split). A dependable read uses the linked pair's current and the control path's dependable timing. The model marks both cells of a pair column unknown when LINK is high over unequal rows, or when a write raises both wordlines over unequal rows in the half-selected column, and it loses the whole array when an input moves inside the latch window.

The ``model`` bench takes every parameter at the corner from three block runs (``benches/model/``). The control run is the whole extracted macro, with every cell at 1 by initial conditions, through a normal read, a cycle that raises PAIR and LINK and a dependable read. The column run is one bit of the word, the extracted bit tile with its output latch, with the other seven bits' drawn wiring on each line (the extracted macro's less the tile's own) and their gates as capacitors, and its wordline and sense enable moved until they follow each other as in the control run. The cell run gives the current of one cell into a bitline held at the supply, and with the first slope of the split it gives the bitline capacitance. The cell current of the model is the mean over the window from wordline to sense enable, because the access device leaves saturation as the bitline falls. The bench also runs the ``offset`` deck at ten fixed seeds with the kit's mismatch models and senses at the larger magnitude of mean plus or minus three sigma, and it runs the ``latch_timing`` deck for the input latches' setup and hold, so the offset and the latch window are the corner's too. At tt the offset is 24.4 mV, and the window is the schematic latches', 0.307 ns of setup and -0.048 ns of hold (a hand run of the deck), narrower than the drawn macro's; across the five locked corners the offset runs from 22.9 to 24.4 mV. Ten samples give the sigma to about a quarter, and the seeds are the bench's own, apart from signoff's 30 samples of the ``sa_offset`` row. These runs add 2.1 to 3.2 CPU minutes a corner.

   Some values are still constants, each named in ``benches/model.py`` with its reason: the gate loads of the other seven bits that the column run adds to their drawn wiring (``OTHER_WORDLINE_GATES_FF``, ``OTHER_SAE_GATES_FF`` and ``OTHER_PRE_N_GATES_FF``, estimated from the leaves), the 0.2 ns window on which the bit is timed when the control path senses earlier than that, the ten seeds, and the 20 ns cycle. The model does not compare a write's time with the write pulse, so it cannot show a write failure; the ``write`` bench covers writes.

Column run sense enable too short at the slow corners
   On the whole extracted macro at ss_cold the control run put SAE 1.79 ns after the wordline, so the column run's sense enable, which fell at a fixed 2.5 ns after the wordline's rise, stayed up only 0.6 ns and the output latch did not resolve: the sign-off run gave no model figure at ss_cold and ss_hot. The column run's precharge now returns and its sense enable falls 1 ns later. At tt, sf_hot and ff_cold the model's figures are unchanged (9.87%, 10.02% and 12.23%), and at ss_cold and ss_hot it came within 8.61% and 8.81% of the transistors (hand runs).

Sense enable slip lost by the model
   The planted slip that takes SAE from GO was made in the timing schematic alone. Once the model's control run held the whole extracted macro, the drawn timing row still carried the correct gate, so the model's split at tt stayed at 1586.9 mV and the fault was not caught in the sign-off run. The patch now makes the same slip in the drawn timing row, and the fault rebuilds the layout. In a hand run of the patched copy at tt the control run put SAE 0.66 ns after the clock and the wordline 0.98 ns after it. The model's split fell to 0 mV, against the 100 mV of ``model_split``, and the transistor read left every bit of Q at the wrong level in two of its reads.

Offset samples all alike
   The first offset samples gave -9.5703 mV at seeds 1 and 2. ``set rndseed`` changes nothing here, because the header's ``.option seed=1`` sets the draw, and a later ``.option seed`` is ignored, since ngspice keeps the first one it reads. The seed option now goes ahead of the header. The offset deck's own ``.param vdd=1.8`` would also have overridden the corner's supply, since ngspice keeps the last ``.param`` of a name, so the bench drops that line and the header sets the supply. The same seed gives the same ten samples in separate runs.

Split taken at the wrong window
   The first column run raised its wordline through a kit buffer and dropped it at a fixed time, while its sense enable, on a weaker buffer, rose 0.4 ns later. The wordline was off well before sense enable, and the model's split came out at 581 mV against 904 mV in the macro's read at tt. The column run now moves its sense enable and its wordline fall, in three runs, until they sit where the control run puts them (0.348 ns from wordline to sense enable, and the wordline falling 0.033 ns before sense enable at tt). The model's split at tt is now 873 mV.

Output delay fitted across two edges
   The first fit took the regeneration time from a rising output at a large split and a falling one at a small split, so the latch's own rise-fall difference (0.30 against 0.34 ns in the macro at tt) was read as regeneration. Each edge now has its own late and early read, and the model has an output delay for each edge.

Hand runs of ``signoff sim signoff/purl_pair.toml model`` at each corner, with the extracted slice, gave the figures below, and the fresh-clone sign-off run of the final sources gave the same. The access is the worst of the read bench's reads in both the model and the transistors.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model access (ns)
     - Transistor access (ns)
     - Error (%)
     - Model split (mV)
   * - tt
     - 1.177
     - 1.210
     - 2.7
     - 873
   * - ss_cold
     - 1.749
     - 1.765
     - 0.9
     - 894
   * - ss_hot
     - 1.696
     - 1.743
     - 2.7
     - 650
   * - ff_cold
     - 0.853
     - 0.862
     - 1.1
     - 1065
   * - sf_hot
     - 1.409
     - 1.500
     - 6.1
     - 773

The planted sense-enable slip (``tests/faults/sae_ahead_of_wordline.patch``) takes the sense enable gate's input from GO, the start of the delay chain ahead of the wordline enable. In a hand run at tt with the slip applied to a copy, the control run put sense enable at 0.347 ns and the wordline at 0.517 ns, so the model's split at sense enable fell from 873 mV to 0 mV and its reads came out unknown, which fails ``model_split``. The macro's own read in that run did not return the right words. In the read of the all-ones word at 90 ns, SO and SO_N both dipped, every output rose through half supply to 1.79 V and then fell to 0, and the read bench's old measure, the first crossing after the edge, took that glitch for an access of 1.21 ns, the same as the good circuit's.

Read access timed on a glitch
   The read bench measured access with ``meas`` from the clock edge to the first crossing of Q0 and Q7, and never looked at the word, so a read that glitched through half supply and settled wrong passed ``access_time``. The bench now writes its waveforms, and ``measure/read_check.py`` requires every bit of Q to hold the expected word at the next rising edge, times access to the last crossing of half supply before that edge on all eight bits, and fails a read in which a bit that must change never crosses. A wrong word voids the run, so neither ``access_time`` nor ``bitline_split`` can pass on it. The check is tested on the recorded slip (``tests/cases/read_sae_slip.txt``). A hand run of the read bench at tt with the slip applied to a copy gave ``wrong_bits = 8`` (all of the 90 ns read) and ``split_mv = -1.52``, and signoff reported both ``access_time`` and ``bitline_split`` as not measured, a failure of each. The good circuit gives 1.2102 ns and 903.29 mV at tt, as before.

``make -j5 march`` is a check of addressing and modes on the model, not evidence at the corner: the model fails at a corner only when a split falls under the offset, and its splits stay far above it. It runs March C- over all 32 words in normal mode and, after entry by copying, over the 16 pair words in dependable mode, and then two backgrounds in which rows A and B of every pair differ in normal mode (row A zeros and row B ones, and a checkerboard across the pair), each written and read in normal mode, entered by the copy, read and written as pair words, and left. Two directed cases check the pair rules themselves: PAIR and LINK raised over unequal rows without the copy must lose every unequal column and keep every equal one, and a write with PAIR alone must lose the half-selected unequal columns and write the selected column in both rows. With each locked corner's parameters every corner gave 0 failures in 432 reads, 0 link conflicts and 0 latch-window violations in the correct sequences, and 0 failures in the 384 rule checks, which saw 96 conflicts as intended. A model that never loses unequal columns gave 128 rule failures, and a march that skips the copy gave 288 failures, where the solid backgrounds alone give none (both by hand, outside the project).

Sequencer
---------

``rtl/sequencer.sv`` owns the macro's pins and launches every one of them from a register on the falling edge of the clock. ``ready`` is registered on the rising edge and does not depend on ``valid``, so a request is taken at the falling edge of a cycle in which ``ready`` is high, and that same edge launches it to the macro. The controller's request must therefore be stable half a cycle after the rising edge. Entry runs 32 copy steps in the order pair 0 column 0, pair 0 column 1, pair 1 column 0 and so on, a read of the row A word and then a write of Q to its row B word, then one cycle with EN low that raises PAIR and LINK. A mode request withdrawn during entry lets the entry finish and then leaves.

Reset with no clock edge
   A bench that holds ``rst_n`` low from time 0 gives a reset synchroniser no edge, so the falling-edge pin registers, cleared only through it, stayed unknown at the first falling edge. ``rst_n`` now also gates the synchronised reset directly, so the first falling edge under reset lowers EN, PAIR and LINK in every case.

Reset could split one falling edge
   Each falling-edge pin register sampled ``rst_n`` through the synchronised reset on its own, so a fall of ``rst_n`` inside their setup window could keep EN and WE at their next values while some address and data bits cleared, and the macro would latch a word that nobody addressed. Now one falling-edge flop, ``reset_meta``, is the only one that samples the asynchronous fall, and the decision ``in_reset`` takes it at the next falling edge, after a whole cycle to settle, and clears every register of the sequencer at once. From the fall of ``rst_n`` the pins drop together just after the second falling edge (the third if the fall lands in the first flop's setup window). Release keeps its timing through the rising-edge synchroniser. A first pass let one flop sample ``rst_n`` directly and clear everything from its output, which removed the split but left a metastable decision driving some 30 asynchronous clears; a mutant of that kind fails the reset test in 8 of its 10 cases.

   With a synchroniser ahead of the decision, the pins stay unknown until the sequencer's second falling edge under reset, and the pattern bench gave the sequencer only one falling edge before the macro's first rising edge at 30 ns. ``benches/pattern_controller.sv`` now clocks the sequencer alone from 2 ns (falling at 2 and 22 ns) until CLK first rises, as a controller's clock runs during reset. The request player still counts the macro's rising edges, so the schedule is unchanged. From about 3.9 to 23.9 ns the macro's pins other than EN sit at half supply, because the dac_bridge turns an unknown into half supply; they are at their reset values 6 ns before the first edge.

   The reset test (``benches/sequencer_reset_tb.sv``) has ten more cases: ``rst_n`` falls 0.2 ns and 0.01 ns before, at, and 0.01 ns and 0.2 ns after a falling edge that relaunches a held write, in normal and in dependable mode. At every falling edge EN, WE, A, D, PAIR and LINK must all keep the write or all drop, they must drop at the expected edge and never before the fall, and no pin may change while CLK is high. Its failed checks count in ``sequencer.failures``. With the final sources it gave 0 mixed edges, with every case dropping at the second falling edge, and 0 unknown outputs.

The ``sequencer`` bench (``benches/sequencer_tb.sv``) runs the sequencer around the model with a fixed seed: directed cases, random traffic with mode requests and writes held through entry and exit, and reset at every cycle of entry and of exit, early and late in the cycle. With the final sources it made 145,722 checks in 13,372 cycles, with 73 entries and 0 failures, and the model counted no latch-window violation. Twelve broken copies of the sequencer, kept outside the project, were run against it once; it caught eleven. The one it missed passes address[1] through in dependable mode, which the macro ignores anyway.

Input timing
   ``make latch-timing`` searches, at each locked corner, the setup and hold of every macro input against CLK at the pins, through the 17 input latches with the loads that they drive in the macro (schematic). An input is taken when its latch output stays within 20% of the new value's rail from 0.4 ns after the edge to the end of the high phase. The band is 20% because at ff_cold the write driver pulls the data latch output down by 0.2 V through the gate of its 4 um pulldown, which a 10% band reads as a false hold of 0.25 ns. The worst setup was 0.342 ns (A2, A3 and D at ss_cold), and the worst hold -0.031 ns (ff_cold), so an input of the schematic latches may change as late as 0.35 ns before the rising edge and as early as the edge itself. These are the schematic latches' figures, from the deck's first version, which carried no drawn wiring. It now carries the drawn wiring of the latched data lines and WEN and gives 0.478 ns of setup at ss_cold, but its other latched lines still carry only their gates, and the drawn macro needs more setup than either (datasheet, Timing).

   .. list-table::
      :header-rows: 1

      * - Corner
        - Setup, worst input (ns)
        - Hold, worst input (ns)
      * - tt
        - 0.192
        - -0.047
      * - ss_cold
        - 0.342
        - -0.036
      * - ss_hot
        - 0.279
        - -0.069
      * - ff_cold
        - 0.141
        - -0.031
      * - sf_hot
        - 0.246
        - -0.054

Flow
   ``flow/run.py`` runs the stock OpenROAD flow on sky130_fd_sc_hd with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries, a 20 ns clock and a 5% derate early and late on cells and nets. The schematic input latches' setup of 0.48 ns and hold of -0.02 ns, each widened by 0.5 ns of clock skew, are the output delays of EN to LINK (the drawn macro needs more setup; datasheet, Timing), and Q arrives at the specification's 5 ns access plus skew. The flow's own KLayout DRC runs after routing, because the router does not check the npc.2 rule next to tie cells. The fall of ``rst_n`` is a false path, since it may come at any time and only ``reset_meta`` samples it. Its rise keeps the 30% input budget and must meet the recovery and removal of the release synchroniser at the rising edge; one that misses them releases reset a cycle later. With the single reset decision the worst setup path no longer runs from ``rst_n``. It runs from ``valid``, with its 30% input budget, through a gate with nine loads into the launch register of a D pin, a half-cycle path, and leaves 0.955 ns in a hand run (1.814 ns before, from ``rst_n``). The hold slack is 0.214 ns, on the release synchroniser.

Pattern through the sequencer
-----------------------------

The ``pattern`` bench drives the macro through the sequencer. ``benches/pattern_controller.sv`` holds a request player, which plays the controller's 113 requests from a list that ``measure/stimulus.py`` writes, and the sequencer, in one d_cosim instance (Icarus). Its outputs reach the pin buffers through dac_bridge with 0.1 ns ramps, and CLK and Q come back through adc_bridge at half supply. The d_cosim output delay of 1.85 ns puts every pin edge about 2 ns after the falling clock edge, where the PWL edges of the other benches sit. The checker takes the 151 cycles that the sequencer issues from ``measure/sequence.py``, and ``tests/test_pattern_schedule.py`` runs the same requests through the sequencer and the model in Icarus and requires the pins to match that schedule at every rising edge.

XSPICE devices tighten the time step
   ngspice lowers trtol from 7 to 1 as soon as a deck holds any XSPICE device, so the first sequencer-driven pattern took about half again as many time points as the PWL pattern, and a tt run was stopped after 29 CPU minutes. ``set xtrtol=7`` in the deck restores the setting that the other macro benches run with.

Mode request and ready
   ready is a registered output, so it is still high in the cycle in which mode_request first rises, and an access presented in that cycle is taken in the old mode. This is the access that the architecture calls a read taken in the cycle of a mode request, and the sequencer bench checks that its data survives the copy. The request player gives each mode request a cycle with no access of its own.

Hand runs of ``signoff sim signoff/purl_pair.toml pattern`` with the extracted slice gave 0 errors in 80 reads at tt, ss_cold and ff_cold, with 12,160, 12,033 and 13,777 time points (80.5, 79.7 and 91.2 a cycle, against 87.1 for the PWL pattern at tt) and 19.7, 20.9 and 32.1 CPU minutes, with up to 14 ngspice runs sharing the 8 cores.

Largest time step on the extracted macro
   With the largest step free (up to 5 ns) and trtol 7, two quiet cells of the whole extracted macro changed state within one 0.48 ns step in a random workload kept outside the project. The ``pattern`` and ``workload`` benches now hold the step to 0.2 ns with trtol 7, and the ``read``, ``power`` and ``macro`` benches state the 0.1 ns that ngspice already took. Against 0.1 ns, on the whole extracted macro at tt and ss_cold, 0.2 ns gave the same errors (0), every Q sample within 0.04 mV, the lowest raised wordline within 0.4% (1.8012 against 1.8087 V at tt, 1.6246 against 1.6289 V at ss_cold), and every written cell in the same state at every clock edge (0 of 32,768 differ at each corner). Single wordline peaks differ by up to 4.5% because of trapezoidal ringing up to 60 mV above VDD after each edge. Wordline pulse widths are not resolved to 2%: 0.1 ns shortens read pulses by 16 ps (1.9%) at tt and by 82 ps (6.2%) at ss_cold, and write pulses by 27 and 91 ps. The pattern therefore judges function and not timing, and the timing benches at 0.1 ns carry that doubt. A 0.05 ns run at ss_cold, and a 0.2 ns run with trtol 1, were stopped unfinished to leave the machine to the CI run, so whether 0.1 ns resolves timing is not shown. With the step free, the read wordline came out 1.16 ns wide at tt against 0.86 ns at 0.2 ns. At 0.2 ns the pattern takes 23,359 points and 1,866 s at tt (free step: 15,248 and 1,347 s; 0.1 ns: 34,508 and 2,469 s), and 21,883 points and 1,789 s at ss_cold, 1.39 times the free step's CPU time.

Quiet cells
   The ``pattern`` and ``workload`` benches save one storage node of every cell. ``measure/quiet_cells.py`` takes from the sequence the bit that each cell must hold from one rising edge to the next. A cell may change only before its first write, in a cycle whose write addresses it, and around the rise of LINK where rows A and B of its pair differ. In every other cycle its node must stay on its own side of half supply at every simulator point. Each change is counted in ``cell_errors`` and in ``errors``, which the rows ``function_tt`` and ``bit_errors`` judge. Saving the 256 nodes leaves the time points and iterations unchanged (5,994 and 25,027 over 800 ns at tt, 379 s against 387 s) and grows the pattern's table to about 109 MB, which the check reads in about 4 s. A final read-back of the array would have added simulated cycles, so the nodes are saved instead. In the runs above, a cell held at 1 stayed above 1.77 V at tt and 1.60 V at ss_cold, and a cell held at 0 stayed below 0.25 and 0.19 V. The check has caught flips only in its tests, since no run on the extracted macro with the bounded step flipped a quiet cell.

Random workload
   ``make workload`` runs a fixed-seed workload (seed 20261224) through the sequencer on the whole extracted macro at tt and ss_cold with the quiet-cell check. It writes random words to every address, makes 48 random dependable accesses, exits, reads every word, walks ones and zeros, and enters dependable mode again to read the 16 pair words (163 requests, 235 cycles, 117 reads). With the 0.2 ns step it gave 0 errors at both corners (data, wordline, CTRL and cell), in 2,997 s at tt and 2,840 s at ss_cold. With the step free at tt it also gave 0 errors, with every written cell as at 0.2 ns, so this workload did not reproduce the flips of the earlier one. These runs, and the convergence runs above, were made on the design before the timing and latch changes under "Power of the drawn macro"; the sign-off run holds the pattern on the final one.

Review runs
-----------

These runs are make targets outside CI, on the schematic.

Cell ratio and link width (``make sweep-cell``)
   Each point resizes the pulldowns and the link of the bitcell and runs the ``snm`` bench with 30 samples at ss_cold and sf_hot, and the ``vmin`` bench with 10 samples at ss_cold (30 in sign-off, so its figures differ a little from the sign-off run's). SNM figures are mean minus three sigma in mV, supplies mean plus three sigma in V.

   .. list-table::
      :header-rows: 1

      * - Pulldown, link (um)
        - Cell ratio
        - Normal, dependable at ss_cold
        - Gain at ss_cold
        - Normal, dependable at sf_hot
        - Gain at sf_hot
        - Zero-SNM supply, normal and dependable
      * - 0.55, 0.9
        - 1.31
        - 247, 341
        - 1.38
        - 109, 226
        - 2.08
        - 0.466, 0.460
      * - 0.55, 1.8 (the cell)
        - 1.31
        - 247, 345
        - 1.39
        - 109, 236
        - 2.17
        - 0.466, 0.455
      * - 0.55, 2.7
        - 1.31
        - 247, 346
        - 1.40
        - 109, 240
        - 2.20
        - 0.466, 0.456
      * - 0.84, 0.9
        - 2.00
        - 339, 420
        - 1.24
        - 218, 311
        - 1.43
        - 0.440, 0.436
      * - 0.84, 1.8
        - 2.00
        - 339, 427
        - 1.26
        - 218, 324
        - 1.48
        - 0.440, 0.432
      * - 0.84, 2.7
        - 2.00
        - 339, 429
        - 1.27
        - 218, 328
        - 1.50
        - 0.440, 0.432

   A link wider than about three pulldowns adds almost nothing, and a cell ratio of 2 takes the ss_cold gain to the edge of 1.25, as the plan expected. No point comes near the stretch aim of a 0.1 V lower zero-SNM supply: the gain stays at 3 to 11 mV, because below about 0.5 V the read SNM falls to the hold SNM in both modes.

Half-selected linked pair (``make half-select``)
   The ``half_select`` bench holds one linked pair at 1 on its BL side between floating precharged bitlines of 30 fF, raises WLA, and raises WLB 0.4 ns later, 0.22 ns later (the shortest lag that the wordline driver gave, at ff_cold, when this run was made; the final drivers give 0.24 ns) or together with it. It prints the peak of the '0' nodes at the corner's supply, then steps the supply down by 20 mV to 0.2 V. It runs at nominal devices, because signoff gives mismatch only to a bench with a row.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Peak of the '0' nodes, lag 0.4 ns, 0.22 ns, none (mV)
        - Lowest supply without a flip
      * - ss_cold
        - 143, 168, 182
        - held in all three down to 0.2 V, the end of the sweep
      * - sf_hot
        - 172, 230, 264
        - held in all three down to 0.2 V, the end of the sweep
      * - ff_cold
        - 186, 186, 293
        - held in all three down to 0.2 V, the end of the sweep

   The lag takes about a third off the disturb at sf_hot, the read-SNM corner. At ff_cold the 0.22 ns lag gives the same peak as 0.4 ns, because the peak there comes from cell A before WLB rises, so the lag is kept as it is. At nominal devices no pair flips at any supply, so the lowest-supply figure separates nothing; the disturb peak is the figure to compare.

Crossings of the final circuit (``make -j5 crossings``)
   Each block's shortest bench ran once at fs_hot, fs_cold, ff_hot_low, ff_hot and sf_cold with the extracted slice in place (``snm`` and ``offset`` with 30 samples). The slice bench gave 0 errors in 56 reads at all five. The read bench gave access of 0.97 to 1.55 ns (1.55 ns at fs_hot and sf_cold). The lowest normal-mode SNM sample was 144.6 mV at ff_hot, where the spread was also widest (sigma 30.4 mV), and the offset samples stayed within -13.5 to +15.4 mV. Power was 298.5 uW at ff_hot (1.98 V, 125 C), which no row bounds, and 136 to 180 uW at the others. One failure was kept from that run: the ``periphery`` block bench found no write-time event at ff_hot.

   The pattern now runs at fs_hot and fs_cold in ``make crossings`` as well, through the sequencer with its final reset, the extracted slice in place and nominal devices. It gave 0 data, wordline and CTRL errors in 80 reads at both, in 20 and 23 minutes of wall time run side by side.

Periphery write never reached 0.2 V at ff_hot
   The ``periphery`` bench stood two 0.42 um kit pfets, without junction areas, in for the pull-ups of the cells that a write overcomes, and held them on for the whole write, where a real cell's pull-up turns off as the cell flips. The write stack and those pfets settled at a fixed level, 0.208 V at ff_hot, just above the bench's 0.2 V target, so the measure found no event. The earlier reading of that failure, a data line that crossed 0.2 V before WEN reached half supply, was wrong. The bench's cells and its 1 um mux and driver stand-ins were not the design's either. The bench now holds two ``column`` instances (eight pairs of the project's cells with precharge and mux leg, and the bitline wire) with the write driver, sense amplifier and output latch and the drawn slice's data-line wiring, pair 0 linked so that each write overcomes two real cells, and each measure is bounded to its own event. It passes at the five locked corners and the five crossings; at ff_hot the writes take 0.215 and 0.205 ns, precharge 1.14 ns, the split is 815 mV and SAE to Q 0.22 and 0.19 ns (hand runs, 384 CPU seconds for all ten). The cell-write crossing bench, which also used bare devices, is replaced by the ``write`` bench.
