Design review
=============

The plan was checked against the requirements alone. Each case below was worked through the plan step by step, by arithmetic or against the kit's model files, and the plan was then fixed. The last column names the test or run that covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Entry with PAIR high raises both wordlines over a checkerboard. The half-selected column of each bit is discharged on both bitlines by two cells of unequal data, and both cells are lost.
     - high
     - Entry copies each row A word to row B in normal addressing and raises PAIR and LINK together in a cycle with EN low. Two wordlines never rise over unequal rows.
     - ``pattern`` bench (rows ``function_tt`` and ``bit_errors``), which reads all 16 pair words after entry; the model's conflict rule (``model/purl_pair_model.sv``); the ``sequencer`` bench (row ``sequencer_bench``), whose scoreboard would lose those words.
   * - R2
     - A pattern that overwrote every pair word before its first dependable read could not see an entry loss.
     - high
     - All 16 pair words are read against row A's data after PAIR and LINK rise, before the inverse is written. The pattern now comes from the controller's requests through the sequencer, which makes the copy itself from Q (151 cycles).
     - ``pattern`` bench, ``tests/test_pattern_check.py``, and ``tests/test_pattern_schedule.py``, which runs the sequencer in Icarus and compares its pins at every rising edge with the schedule that the checker expects.
   * - R3
     - The split budget had SAE a whole nanosecond after the wordline, so the bitlines swung almost fully at every corner and an early SAE could not fail the 100 mV row. Leakage of the 15 idle cells was said to set the split, which it does not.
     - high
     - The window is set at the weakest-cell corner for 250 mV, and the wordline falls at SAE. The planted slip takes SAE from the chain ahead of the wordline enable.
     - ``read`` bench (row ``bitline_split``) at every corner; the SAE fault on ``model_split`` (see R14).
   * - R4
     - The locked skew corner was the best read-SNM corner, because the kit's section files give section fs slow nMOS and fast pMOS, against the library's header comment.
     - medium to high
     - The read-SNM corner is sf_hot. Section fs at 1.62 V, hot and cold, runs as a crossing.
     - Rows ``read_snm_normal_sf_hot`` and ``read_snm_dependable_sf_hot``; the corners ``fs_hot`` and ``fs_cold`` of the project's configuration for crossing runs.
   * - R5
     - A gain taken as the worst dependable figure over the worst normal figure can pass while one corner sits at 1.2.
     - medium to high
     - One normal and one dependable SNM row a corner, and one gain goal a corner.
     - The five ``read_snm_gain_*`` goals.
   * - R6
     - A link as wide as the pulldown and a cell ratio of 2 leave the 1.25 gain of mean minus three sigma to chance.
     - medium
     - Normal-mode cell ratio of about 1.2 to 1.5 and a link of at least three times the pulldown's conductance.
     - The ``read_snm_gain_*`` goals at every corner (1.39 to 2.17), and the sweep of ``make sweep-cell`` in the design notes. On the schematic, widening the link from 0.9 to 2.7 um raised the ss_cold gain only from 1.38 to 1.40, while a cell ratio of 2.0 brought it down to 1.24 to 1.27, so the cell keeps its ratio of 1.31 and its 1.8 um link.
   * - R7
     - A dependable write that raises WLA and WLB together gives the half-selected linked pairs only the normal ratio.
     - medium
     - WLB rises after WLA in dependable writes. The plan asked for 0.3 to 0.5 ns. The final drivers give 0.240 ns at ff_cold, 0.354 ns at tt, 0.446 ns at sf_hot, 0.535 ns at ss_cold and 0.545 ns at ss_hot (``control`` bench, schematic with estimated loads), so the lag leaves the planned window at both ends.
     - The predecoder's lag, measured by the ``control`` block bench, and the dependable writes of the ``pattern`` bench, which count wordline levels against the mode table. ``make half-select`` runs a half-selected linked pair with a lag of 0.4 ns, of 0.22 ns and none: the lag lowers the peak of the '0' nodes from 182 to 143 mV at ss_cold and from 264 to 172 mV at sf_hot, and no pair flipped down to 0.2 V at nominal devices (schematic, see the design notes).
   * - R8
     - The layout fault sat in a configuration that runs no LVS.
     - medium
     - The drawn slice gets its own configuration of kind analog, which holds the layout fault.
     - The ``column_slice`` configuration and its fault ``tests/faults/sense_latch_narrowed.patch``, which LVS catches.
   * - R9
     - Raising LINK one copy early leaves one pair unequal, which a model without a rule for unequal linked rows still reads correctly.
     - medium
     - The model marks a pair column unknown when LINK is high over unequal rows, or a write raises both wordlines over them. The sequencer bench asserts the order of copy writes and mode changes.
     - The sequencer fault (``tests/faults/sequencer_link_early.patch``, on ``sequencer_bench``), with LINK raised together with the last copy write.
   * - R10
     - About 2,800 BSIM4 devices over 146 cycles can exceed signoff's 30-minute default.
     - medium
     - An 8-cycle slice is timed first, the pattern bench has ``minutes = 60``, and it saves only the nodes that its checker reads.
     - The CI wall time and CPU minutes in the README, bench by bench.
   * - R11
     - Doubling the access width left the normal-mode SNM above 50 mV, so that fault could not fail its row.
     - medium
     - The planted slip swaps the pulldown and access widths, and it targets ``read_snm_normal_sf_hot``.
     - The bitcell fault in ``signoff/purl_pair.toml``.

Second review
-------------

These cases were found by reading the plan and the specification, with nothing simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With no busy or done handshake, a controller that keeps using the macro during entry can write row A of a pair already copied, so rows A and B differ when LINK rises. If the sequencer owns the port, the write is dropped silently. A later write to a row B address overwrites a pair word, because the controller cannot tell when A[1] stops being decoded.
     - high
     - The sequencer's controller port gets ready and mode-active outputs, and it stalls accesses from the request until the mode has changed, on entry and on exit. Its bench issues writes throughout both.
     - ``sequencer`` bench: random accesses and mode requests with writes throughout entry and exit, a scoreboard of every word, and a controller write during entry that must wait for ready.
   * - S2
     - A wiring slip that leaves CTRL low, or a WLB gated without WE, passes every row, because the pattern reads correct data either way and the SNM benches drive their own pair.
     - high
     - The pattern checker reads every wordline and CTRL line of the macro and counts an error for each line whose level differs from the mode table in a cycle, including CTRL short of VDD in a linked cycle.
     - ``pattern`` bench (``measure/pattern_check.py``) and the wordline and CTRL cases of ``tests/test_pattern_check.py``.
   * - S3
     - The sequencer launches the next address on the same edge that closes the macro's input latches, so a clock-to-output delay shorter than the latches' closing time lets the next address into the current access. The pattern bench changes inputs away from the clock edges and cannot show it.
     - medium
     - Measure the macro's input setup and hold at every corner, state them in the datasheet and apply them, with clock skew, as output delays in the sequencer's constraints.
     - ``make latch-timing`` at the five locked corners (worst setup 0.342 ns at ss_cold, worst hold -0.031 ns at ff_cold, schematic), entered with 0.5 ns of clock skew as output delays in ``flow/sequencer.sdc``; ``flow`` bench (rows ``flow_setup_slack`` and ``flow_hold_slack``).

Review of the first macro
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1, R12
     - The fresh-clone CI took 241 CPU minutes, over what a 2-core machine finishes in 120 minutes, and the plan's per-run figures did not add up to its cap.
     - high
     - Free largest time step in the pattern, array contents by initial conditions, only the checker's nodes saved, faults on short benches.
     - Pattern runs of 13.5 to 23.9 CPU minutes (81 for all five, against 165), timed by hand; the fresh-clone time of the final commit is in the CI log.
   * - V2
     - Power of 195.8 uW left no room for the drawn slice's wiring.
     - high
     - Read wordline falling at SAE, less clock load in the input latches, and output-latch inputs gated by SAE, which had drawn crowbar current while a write held SO near the pfet threshold.
     - ``power`` bench with the extracted slice in place: 176.2 uW at tt.
   * - V3
     - The read wordline stayed on past SAE, so read bitlines swung 1.45 V.
     - medium
     - The read wordline falls at SAE.
     - ``read`` bench waveforms and the ``power`` row.
   * - V4
     - Crossings not all run.
     - medium
     - ``make crossings`` runs each block's shortest bench at the five crossings.
     - The crossings record in the design notes.
   * - V5
     - A macro run holds 2.2 to 2.7 GB.
     - medium
     - Only the checker's nodes are saved.
     - At most 2.27 GB a macro run, timed by hand.
   * - R13
     - A reset 0.2 ns before the rising edge clears EN, WE, A and D through their buffers at different times inside the latch window, so the macro can write a word that nobody addressed.
     - medium
     - Reset reaches the pins only through the falling-edge registers, so an access already launched completes.
     - ``sequencer`` bench: reset at every cycle of entry and of exit, early and 0.2 ns before the rising edge, with the model counting any input change inside its latch window; the reset test (row ``sequencer_reset``).
   * - R14
     - A circuit fault aimed at the read bench's split reran only that bench, so no figure of the model moved, and the model took its parameters from the faulted blocks.
     - medium
     - The model bench prints its own split at sense enable, the project row ``model_split`` holds it to 100 mV at tt, and the SAE slip is aimed at that row.
     - The SAE fault (``tests/faults/sae_ahead_of_wordline.patch``). By hand at tt the model's split fell from 873 mV to 0 mV under it.
   * - R15
     - A read taken in the cycle of a mode request had its data replaced by the copy reads.
     - low
     - Copy reads load the data register straight from Q and leave read_data unchanged.
     - ``sequencer`` bench, whose scoreboard checks read_data after a read taken with a mode request.
   * - R16
     - The slice's row could appear only with its layout.
     - low
     - The slice configuration was written first with an empty layout key, and the slice bench was developed on the schematic.
     - ``column_slice`` configuration, row ``slice_function``.

Review of the finished macro
----------------------------

The built macro, its benches, model, sequencer and documents were read, and four benches were run at tt.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - With the sense enable slipped ahead of the wordline enable, the read of an all-ones word at tt glitches every output through half supply to 1.79 V and settles at 0, and ``access_time`` still read 1.21 ns, because the bench timed the first crossing and never looked at the word. The model's comparison reused that deck.
     - high
     - The read bench writes its waveforms, and ``measure/read_check.py`` requires every bit of Q to hold the expected word at the next rising edge and times access to the last crossing of half supply before it. A wrong word voids the run. The model bench judges its transistor read with the same check.
     - ``tests/test_read_check.py``, with a glitch recorded from the slip (``tests/cases/read_sae_slip.txt``). By hand at tt with the slip applied: 8 wrong bits, split -1.52 mV, and both ``access_time`` and ``bitline_split`` failed as not measured.
   * - W2
     - The model sensed against the specification's 40 mV bound and took a fixed latch window, while its parameters were said to come from runs at the corner.
     - medium
     - The model bench runs the ``offset`` deck at ten fixed seeds and senses at mean plus three sigma, and runs ``latch_timing`` for the window. The remaining constants are named in ``benches/model.py`` and the datasheet with their reasons.
     - The ``model`` bench's printed ``offset_mv``, ``setup_ns`` and ``hold_ns`` at every locked corner (22.9 to 24.4 mV; 0.141 to 0.342 ns of setup).
   * - W3
     - The march on the model could not fail at any corner, and its solid backgrounds kept rows A and B equal, so no pair rule ever acted.
     - medium
     - The march is called a check of addressing and modes. Backgrounds with unequal rows A and B run through entry and exit, and directed cases check the link and pair-write rules.
     - ``make -j5 march``: 0 failures at all five corners' parameters, 384 rule checks passed. A model without the pair rules gave 128 rule failures, a march without the copy 288 failures (hand runs).
   * - W4
     - Writes at slow nMOS and fast pMOS had run only on the first cut, with nominal devices, before the write pulse was shortened and the drawn slice added bitline load.
     - high
     - A ``write`` bench writes one cell and a linked pair through the drawn write path, with the control path's pulse and WLB lag at the corner and 30 mismatch samples. The project's rows ``write_margin_normal`` and ``write_margin_dependable`` hold mean plus three sigma to at most 70% of the wordline pulse at fs_hot and fs_cold. The pattern runs at fs_hot and fs_cold in ``make crossings``.
     - The write rows: 22.4% and 44.6% at fs_hot, 20.2% and 40.4% at fs_cold. By hand at the locked corners, at most 18.2% and 40.5%. The pattern at fs_hot and fs_cold with the final circuit, in the design notes.
   * - W5
     - The cell-write and periphery crossing benches used bare kit devices without junction areas and with sizes that are not the design's, and the periphery's failure at ff_hot was never isolated.
     - medium
     - The periphery bench holds the project's columns, write driver, sense amplifier and output latch; the ``write`` bench replaces the cell-write bench. The ff_hot failure came from the bench's stand-in pull-ups, held on through the write, which left the bitline at 0.208 V against a 0.2 V target.
     - ``make crossings``; the periphery bench passes at the five locked corners and the five crossings.
   * - W6
     - The datasheet gave read_data from the rising edge after the read was taken, one cycle early.
     - low
     - The datasheet gives it from the second rising edge, as the sequencer loads it.
     - The ``sequencer`` bench's scoreboard, which checks read_data at that edge.
   * - W7
     - The WLB lag in this table and the datasheet predated the final predecoder and drivers.
     - low
     - The ``control`` bench ran at the five locked corners: 0.240 to 0.545 ns. R7 and the datasheet's pin table now quote it.
     - The ``control`` bench by hand, and the ``write`` bench, which prints the lag at every sample (0.239 to 0.548 ns).
   * - W8
     - Each falling-edge pin register sampled ``rst_n`` on its own, so a fall inside their setup window could keep EN and WE while some address and data bits cleared.
     - medium
     - One falling-edge flop samples the fall, and a second one takes the decision a cycle later and clears every register at once. The fall of ``rst_n`` is a false path in the flow's constraints, and the datasheet states what its rise must meet.
     - The reset test's ten cases (``rst_n`` 0.2 and 0.01 ns before, at, and 0.01 and 0.2 ns after a falling edge during a write, both modes): 0 mixed edges and 0 unknown outputs; a decision flop without the synchroniser fails 8 of them.

Review of the plan for the whole macro drawn
--------------------------------------------

The plan for the steps beyond the specification was read against the built cell and the CI logs.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The cell's CTRL gate stopped 0.095 um inside its frame, so in a two-column bit tile the gates of neighbouring columns stood 0.19 um apart against the 0.21 um poly spacing, 8 errors at every column boundary.
     - high
     - The CTRL poly runs to both cell edges and merges with the neighbour's, which is the same net.
     - DRC of the bit tile in ``signoff/macro.toml`` (both decks, 0 errors), and of the slice in ``signoff/column_slice.toml``.
   * - P4
     - The additions of the steps beyond the specification (a five-corner macro bench, many write runs of the macro, the bank) would take CI past 120 minutes on 2 cores.
     - high
     - The macro bench runs at tt only, since the pattern runs the same macro at the five locked corners, and sets the array by initial conditions with PAIR and LINK raised in one cycle with EN low. The write deck holds one pair. CI is held to 220 CPU minutes, and each new bench is timed before it joins.
     - The README's CI record; the macro bench took 3.4 CPU minutes at tt on the extracted macro.

Review of the drawn macro and of the plan for its power and transients
----------------------------------------------------------------------

The drawn macro was read with its extraction, its benches and a random workload kept outside the project, and the plan for its power was checked by arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The power bench on the whole extracted macro (capacitance only) gave 310 uW at tt against the 200 uW limit. The signed-off 176.5 uW came from estimated wire loads 2 to 3 times lighter than the drawn wiring.
     - high
     - The estimated loads are gone and every macro bench runs the whole extracted macro. The write-stop and sense delays now switch only in their own mode, the output latch no longer fights its own keeper, and the input latches carry less clock wiring: 291.5 uW. The row stays in the pending list, since the timing row and the input latches are not redrawn yet.
     - The ``power`` row on the extracted macro, and the ``energy`` bench's tables in the design notes (``make energy``).
   * - D2
     - The macro bench made 4 writes and 7 reads, flipped no cell in four of the 16 columns, left 9 wordlines low and judged Q 15 ns after the edge, and ``signoff/macro.toml`` named a run that did not exist.
     - medium
     - A 29-cycle sequence writes a 0 and a 1 into every column in each mode, raises all 16 wordlines, reads row B alone after the dependable writes and judges Q 5 ns after the edge. The configuration's reason names only runs that are made.
     - ``macro_errors`` and ``tests/test_macro_sequence.py``, which fails on a sequence that misses a column's polarity in either mode.
   * - D7
     - With the largest step free and trtol 7, two quiet cells of the extracted macro changed state within one 0.48 ns step, and a random workload read 26 wrong bits at tt.
     - high
     - The pattern and workload benches hold the largest step to 0.2 ns and the other macro benches to 0.1 ns, each with its reason beside the ``tran`` line. The pattern saves one storage node of every cell and fails when a cell that no write or link reached changes state. A fixed-seed random workload of the project's own runs as a make target.
     - The convergence runs in the design notes (0.2 against 0.1 ns at tt and ss_cold: the same errors, Q samples and cell states, wordline widths within 6%), the pattern's ``cell_errors`` in the rows ``function_tt`` and ``bit_errors`` with ``tests/test_quiet_cells.py``, and ``make workload`` (0 errors in 117 reads at tt and ss_cold).
   * - Q1
     - The drawn wordlines and WLEN alone take the macro past 180 uW counted from the signed-off figure, so layout alone cannot close the power, and the plan's per-part table still summed to 155 uW.
     - high
     - The energy bench splits the extracted macro's supply by block and its wiring by net group, and each change was held to the per-part budget for the drawn macro (168 uW). The timing block came down by 8.8 uW only, because the drawn timing row loads each internal node with 10 to 16 fF, and a chain of minimum stages sized without that wiring gave 5.02 ns of access at ss_cold on the extracted macro.
     - The ``energy`` bench's tables against the budget in the design notes, and the ``power`` row.
   * - D8
     - The datasheet gave the schematic latches' input setup as the drawn macro's, whose heavier latched lines need more.
     - medium
     - Figures headed as the schematic latches'; inputs come from the sequencer.
     - Hand runs with each latched line's drawn wiring (datasheet, Timing).
