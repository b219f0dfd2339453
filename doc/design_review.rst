Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who worked concrete cases through it by hand. A second reading of the plan and the specification added cases 11 to 14. The first transistor circuit was then read as netlists and waveforms at the five corners (cases 15 to 23), and the change of the delay-line start that followed was worked through in the same way (case 24). Cases 25 to 28 came with the drawing of the word row and the replica row. Cases 29 to 36 came with a reading of the drawn rows' netlists and rail currents, and of the energy plan that followed, and were taken up with the tiles, the loads written from the drawing and the energy cuts. Cases 37 to 39 came with the model, its bench and the logic bench, and cases 40 to 42 with the replica's redrawn tile, the boundary check and the recorded runs on the drawn rows. The table keeps each case that held, with the fix and the bench item or test that covers it. Items marked pending are listed in ``signoff/pending`` until they are built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Two searches back to back. If the bias and ``nsl_en`` drop together at the strobe, the starved stages cannot pass the falling edge and ``stb`` stays high, so the next search sets every energized flag during precharge and calibration ends in ``cal_fail``. In standby the stranded stage floats.
     - serious
     - ``stb`` is a fixed-width pulse from ``strobe_driver``. Each delay stage is starved only on its active edge and returns to idle through unstarved devices whenever the delay-line start is low, so the bias may drop at any time after the strobe.
     - Lookup bench: ``stb`` and all 30 stage nodes are checked idle just before every request (``idle_faults``, counted in ``wrong_flags``). Calibration pairs run back to back. Standby is measured after searches.
   * - 2
     - Margin at ff, 1.98 V, 85 C. With an 80 ps step, latch resolution and a lighter replica match line, two steps leave less than 150 ps, and a register that ends on the last too-early code gives only one to two steps. A poly-resistor bias compounds its own corner with the devices'.
     - serious
     - Step of 100 ps at ff to 230 ps at ss. The bias current is set by an NMOS with its gate at vdd, with no resistor. The replica carries a designed lag, ``code`` is R + 3, and the search device sits next to the match line so the load does not depend on the data.
     - ``strobe_margin`` at every corner with the word row and replica row extracted. The logic bench (``logic_bench``) calibrates against every fastest-miss code from 0 to 15 and a replica that never reads a miss. The model bench holds the steps to 100 to 230 ps at every corner (``model_step_min``, ``model_step_max``).
   * - 3
     - A write at fs or sf. If the word line and the bit lines are released by the same ``we`` edge, the bit lines settle before the far word line and pull a just-written 1 down. A ``wsel`` change at the ``we`` edge glitches the old word line.
     - serious
     - Bit lines idle high and hold their data until ``we_hold``, a copy of ``we`` delayed about 0.6 ns past the word-line fall. ``we`` rises half a clock after ``key`` and ``wsel`` change.
     - Lookup bench writes word 15 and the bit-15 column back to back, with ``key`` and ``wsel`` moved at the earliest allowed edge, at every corner (``cells_kept``).
   * - 4
     - ``flipped_cells`` on the extracted far word. Generated names hide the storage nodes, and a flip during a later miss only turns a single miss into a double one.
     - serious
     - All 31 transistor cells are compared with the written pattern at the end, and the sequence ends with a second exact hit. The drawn row labels every storage node in its top cell (``xbit3_d``), so the node keeps its name even where LVS fails.
     - ``cells_kept`` on the extracted word row. ``row_reads`` in ``signoff/word_row.toml`` also compares the sixteen stored bits after the searches.
   * - 5
     - CI time. Lookup at five corners, ten mismatch samples, the model and planted faults on the lookup bench come to about 385 CPU-minutes.
     - serious
     - Each line's other cells are one load device in the lookup bench, mismatch samples preset word 15 with ``.ic``, faults aim at short benches, and the full-array bench sets ``minutes``.
     - CI wall time recorded with each landing. The model bench simulates blocks and one whole search a corner, and the planted circuit fault that moves a model figure reruns that bench, not the lookup bench.
   * - 6
     - Power-up. A control block with no reset starts ``nsl_en``, the bias and the flags from the operating point, so the first probe can start with ``nsl_en`` high.
     - minor
     - ``rst`` forces the idle state (discharge on, ``pre_b`` high, ``nsl_en`` low, bias off). The mid-scale margin is taken from the second search of the first pair.
     - Lookup bench: a bit-15 single miss after a 1 us clock stop (``stop_delta_ps`` against a back-to-back search).
   * - 7
     - The d_cosim boundary. Bridges default to 1 ns, an in-between ``rflag`` arrives as unknown and took the miss branch, and a bridge output is an ideal source on the core.
     - minor
     - Bridges and d_cosim itself have explicit 1 ps delays and levels from ``{vdd}``. A kit ``sky130_fd_sc_hd__buf_2`` follows each logic output. An unknown ``rflag`` counts as too early. Clock and control inputs use one threshold, since a window turns each clock edge into two.
     - Lookup bench counts an unknown ``rflag`` at any calibration sampling edge as a wrong flag. The reset test of the logic bench asserts ``rst_n`` with ``rflag`` unknown and counts every unknown output (``logic_reset``).
   * - 8
     - Calibration length. Three repeats a probe allowed 32 searches.
     - minor
     - One repeat a probe, and a second disagreement counts as too early, so calibration takes 8 to 16 searches.
     - Lookup bench prints ``cal_searches``. The logic bench runs a replica that splits once and twice at its boundary (``logic_bench``).
   * - 9
     - Standby at ff and 85 C. Minimum-length cell pull-ups draw about 3.4 uA against the 2 uA stretch row.
     - minor
     - Cell pull-ups are 0.3 um long. Otherwise the stretch row is printed unmet with its figure.
     - ``standby_fast_hot`` (stretch).
   * - 10
     - The latency table took 2 to 3 steps of 220 ps as 0.35 to 0.55 ns.
     - minor
     - Budget corrected to 0.45 to 0.7 ns with lag and latch resolution, 3.3 to 3.5 ns in all at ss.
     - ``latency`` at every corner.
   * - 11
     - A write needs the old key after the clock edge at which the next operation needs the new one. With ``we`` ending at the next rising edge, the next key reaches the bit lines while the word line is still open.
     - serious
     - A write takes two clocks. ``key`` and ``wsel`` are held through the second, ``we`` falls at the falling edge of the second clock, and nothing is launched in it (``ready`` is low).
     - Lookup bench runs sixteen writes at full rate and a search straight after a write (``cells_kept``, ``wrong_flags``).
   * - 12
     - The code is set once at reset. A die calibrated at 1.98 V and then run at 1.62 V keeps its strobe while the crossing moves later, and no bench searches at a supply or temperature other than the one it calibrated at.
     - serious
     - The delay bias is referenced to an NMOS with its gate at vdd, so the step follows the NMOS match-line discharge over supply and temperature.
     - See case 22.
   * - 13
     - A single miss just after an exact hit is slower than the replica, because the nodes between the search and data devices keep their charge from the hit, while the replica's start empty.
     - serious
     - The lookup and mismatch benches run an exact hit straight before each bit-15 single miss, and the margin is taken there.
     - ``strobe_margin``, ``mismatch``.
   * - 14
     - No search needs the energizer to rise before a hit. An ``en`` that is late at ss gives a partly precharged match line that reads a true hit as a miss.
     - serious
     - The lookup bench runs an exact hit straight after the search that misses in all three energizer bits, with ``key`` changing at the clock edge that launches the search.
     - ``search_typical`` and ``match_flags`` at every corner.
   * - 15
     - ``ready`` one clock late. A write presented in cycle k-1 set ``write_first`` at edge k, but ``ready`` still read 1 in cycle k, so a request presented then was dropped with no ``req`` or ``we``, and the user read the previous flags. A user that waited for ``ready`` with a write every fourth request launched 27 of 39 searches.
     - serious
     - ``ready`` is registered from the next value of ``write_first`` (``ready <= ~(accept & write)``), so it is low in the first clock of a write.
     - Icarus test of a user that presents only while ``ready`` is high, with writes between searches and requests presented while it is low (``tests/test_ready.py``, three seeds). The lookup and drift post scripts count each presentation with ``ready`` low (``ready_faults``, in ``wrong_flags``).
   * - 16
     - Energizer search lines loaded in the lookup bench by off pass-gate diffusion only. In every real word one transmission gate of each energizer bit is on and hangs its ``miss`` node and energizer gates on the line. With that load ``en`` reached 90 % only 50 ps before the end of ``dis`` at tt.
     - serious
     - The lookup bench loads each energizer search line with the on gates, miss nodes and energizer gates of the other fifteen words, all on the line that word 15 follows, and the match-line lumps carry the clamp and keeper-inverter gates. ``esl_driver`` has 4.0/2.0 um outputs and drives ``slb`` straight from the key pin.
     - Lookup bench at every corner, sf first (``hit_after_energizer_miss``). ``en`` reaches 90 % 85 to 145 ps before ``dis`` ends.
   * - 17
     - The replica led the slowest real single miss by 55 to 136 ps, because its stack nodes started each search empty while a word that has just hit keeps them at vdd - Vt. A fixed lag device could not cover the spread.
     - serious
     - Each replica stack node of bits 3 to 14 is charged from vdd through an nmos during precharge, as an exact hit leaves it, so the replica tracks word 15 within 5 ps. The lag comes from a 0.48 um data device in the replica's bit-15 stacks, with no ceiling of its own.
     - ``replica_lag`` (at least 30 ps at every corner) and ``replica_lag_mismatch`` (above 0 ps in every sample at ss, 85 C), printed by the lookup and mismatch benches as ``replica_lag_ps``.
   * - 18
     - Calibration never left code 3. R ended at 0 at every corner and sample, because code 0 strobed only 45 to 75 ps before the replica crossed, and a replica a little faster would read a miss at code 0 unseen.
     - serious
     - The delay line starts two stages before the end of the precharge timer (case 24), so code 0 strobes several steps before the replica crosses and calibration probes a real boundary.
     - ``replica_code`` and ``replica_code_mismatch``: R from 1 to 12 at every corner and sample, printed as ``replica_code``.
   * - 19
     - A match line whose energizer bits matched floats after its search, and the falling NOR search lines couple it 0.22 to 0.35 V below ground.
     - minor
     - The float is not harmless: the precharge pmos leaks the line up until its keeper switches (740 ns into a clock stop at ff). Every row's clamp is driven by NAND(``en``, ``active``), and ``active`` is high only while a search is in flight, so every match line is held at ground between searches.
     - Standby bench prints the lowest and highest match-line voltage over the clock stop (``ml_min_v``, ``ml_max_v``) and the current of the array rail.
   * - 20
     - The full-array bench, the only one with all 256 cells as transistors, had no flipped-cell check.
     - minor
     - All 256 storage nodes are compared with the written pattern at the end.
     - ``array_typical`` counts flipped cells in ``wrong_flags``.
   * - 21
     - Comments that disagreed with the circuit: ``esl_driver`` claimed two stages to each output, and the replica's energizer-bit devices claimed a stored cell's load.
     - minor
     - Comments corrected with the circuit changes of case 16.
     - Reading.
   * - 22
     - Supply drift. The code is set once after reset, so a die calibrated at one end of the supply range and run at the other keeps its strobe while the match line moves.
     - serious
     - The delay bias is referenced to an nmos with its gate at vdd, so the step follows the match line, though more steeply: a rise in supply after calibration costs about one step of margin, and a fall adds about one. The replica lag and the two added codes cover the step lost.
     - ``drift_down`` and ``drift_up`` decks run at all five corners, with rows at ff, the corner with the smallest margin after a supply rise (no wrong flag, margin at least 150 ps). Temperature drift is the make target ``drift-temperature``, run at ss and ff with results in the README.
   * - 23
     - Latency at ss with the replica lagging. ``req`` to ``nsl_en`` took 2.42 ns at ss against 1.7 ns in the budget.
     - minor
     - The discharge pulse is set by three 0.3 um stages instead of 0.45 um ones, now that ``en`` settles early, and the falling edge of ``pre_b`` is driven harder.
     - ``latency`` at every corner. ``req`` to ``nsl_en`` is 2.21 ns at ss, and the latency 3.54 ns.
   * - 24
     - Starting the delay line ahead of ``nsl_en``. A start gated by the end of the precharge window alone falls when ``req`` falls, which at ss comes before the strobe of the highest codes, and a start that fell with ``done`` while the window was still open would fire again. The flag latch also reads a falling match line as a miss while it is still at 0.75 to 0.9 vdd, so a start at the end of the window left R at 1 at ss, sf and fs.
     - serious
     - A latch ``armed`` is set by the discharge pulse and cleared with ``nsl_en`` by ``done`` or ``rst``. The start is ``armed`` and (``pre_t3`` inverted, or the ``nsl_en`` latch), so it rises two timer stages before the window ends, holds after ``req`` falls, and falls once with ``done``. A code that strobes before precharge ends reads the replica as a match, which is what too early means.
     - Lookup bench: every stage idle before each discharge, nine calibration searches with no split pair and R from 3 to 4 at the five corners. The reset test asserts ``rst_n`` inside calibration, writes and searches (``logic_reset``).
   * - 25
     - The drawn row's wire load. Each line of the drawn cells carries two to four times the schematic's estimate (match line 15.4 fF against 5.8 fF), and at ss an exact hit on the extracted row stood at 0.79 vdd at the end of evaluation.
     - serious
     - The precharge pmos is two fingers of 1.26 um and the stages of the precharge timer are 0.5 um long, which bring the hit to 0.85 vdd at ss. The lumped loads of the other words in the lookup bench take their wire capacitance from the extracted row. Search energy rose to more than the 5.0 pJ row with the heavier lines (pending).
     - ``row_reads`` at all five corners on the extracted row (``signoff/word_row.toml``), and the lookup, mismatch, array, standby and drift benches with both rows extracted.
   * - 26
     - LVS of the drawn rows. Netgen takes a subcircuit only from a listed cell and refuses ideal elements, so rows whose cells carried wire capacitors, or whose cells were not listed, could not match.
     - minor
     - The XOR cell, the NOR cell and the energizer are drawn as cells of their own, and all five cells are listed with their layouts. No drawn cell carries a capacitor. The bit-15 column of the lookup bench, still schematic, carries its wire loads at the instance.
     - ``lvs`` and ``drc`` (KLayout's and Magic's rules) on the five cells in ``signoff/word_row.toml``.
   * - 27
     - Planted faults in drawn cells. A circuit slip in a drawn cell only moves LVS, since the benches simulate the layout.
     - minor
     - The circuit fault is a slip in ``sl_driver``, which stays schematic, caught by the row deck. The layout fault drops the contact from the precharge drain to the match line in the script, caught by LVS.
     - ``faults`` in ``signoff/word_row.toml``.
   * - 28
     - The replica's lag at the latch's decision level. On the drawn rows the replica crossed 80 % of the supply together with the slowest real single miss, and lagged only at half supply, so after a supply rise at ff the strobe margin fell to 134 ps.
     - serious
     - The NOR cells' data devices are 0.64 um wide, so a real single miss falls sooner from its start while the replica keeps its 0.42 um stacks and 0.48 um bit-15 devices.
     - ``drift_up`` at ff (233 ps) and ``strobe_margin`` at every corner and mismatch sample on the extracted rows.
   * - 29
     - Energy on the drawn rows. A random search at tt took 6.16 pJ on the extracted rows against the 5.0 pJ row, which the schematic had met with 4.69 pJ, and the row had been set aside in the pending list with no attempt made.
     - serious
     - The row gates CI again. The rail currents of one search named the cuts: the delay-line bias drew about 110 uA from the discharge pulse to ``done`` although the line started 1.2 ns later, the reset of the line at ``done`` took about 0.44 pJ, ``ctrl`` drew current for 2 ns after ``req`` fell, and the search lines took 2.5 pJ between them, much of the energizer lines' share in the rows' ``miss`` nodes.
     - ``energy`` row of the array bench in CI. Each attempt is in the design notes with its figure per supply.
   * - 30
     - The drawn row was not a tile. Its met2 columns ran over the cells' 5.2 um, but the row's pitch was 6.865 um because the three ``miss`` wires ran in a channel under the cells, so a quarter of every column's wire and the columns' crossings of the ``miss`` wires were in no bench.
     - serious
     - The ``miss`` wires run on met3 over the XOR cells to the energizer beside them, so the pitch is the cells' own, 4.63 um from rail to rail, and the met2 columns run over the whole pitch. Alternate rows are mirrored to share a rail. A ``miss`` node now carries 2.5 to 4.3 fF of wire against 4.4 to 5.4 fF.
     - DRC and LVS of ``array_top`` in ``signoff/word_row.toml``, and the loads of case 31 taken from its extraction.
   * - 31
     - Spine wire left out. ``dis``, ``pre_b``, ``active`` and ``stb`` reach all 17 rows, but the periphery gave each 7 fF, and the lookup bench left out the ``pre_b`` and ``active`` wire of its fifteen lumped words. Its lumped precharge load was still one 1.68 um device a word against two fingers of 1.26 um.
     - serious
     - ``benches/loads.py`` writes ``benches/array_loads.sp`` from the extraction of ``array_top``: the fifteen lumped words of the lookup bench, with every line's wire, and the spine wire of ``cam_periphery`` at the extracted 0.243 fF/um over 17 pitches and the run from ``ctrl`` (23.7 fF on ``dis`` and on ``stb``). No load is typed by hand.
     - ``rebuilt`` in ``signoff/word_row.toml`` compares the committed file with one written from a fresh extraction. The lookup, mismatch, drift, standby and array benches include it, and ``tests/test_loads.py`` checks the script on small extractions.
   * - 32
     - A budget below the floors. The first per-rail energy budget asked less of ``ctrl`` and of the timing rail than the charge their loads must move in one search, and the named cuts alone would have landed near 5.5 pJ.
     - serious
     - Each rail's floor, the charge of its loads from the device sizes and the extracted wire, is set beside its measured figure before any cut, and the cuts remove fixed charge: a later start of the delay line, a wave that stops past the selected tap, less gate on ``nsl_en``, no match-line discharge on ``dis``, output stages sized to their drawn loads.
     - The floor table in the design notes and the array bench's figure per supply.
   * - 33
     - A bias enabled with the start. The delay-line bias node needs at least 0.17 ns at tt to reach its level, so a bias enabled by ``delay_start`` would starve the first stage and shorten the step from code 0 to code 1, while the block bench, which raised ``bias_en`` 0.8 ns ahead of the start, would not see it.
     - serious
     - ``bias_en`` rises with the precharge window, three timer stages ahead of ``delay_start``, and falls with ``done``. A mirrored bias enabled that way still had to settle inside the lead, so the starved devices are now long nmos whose gates the bias drives to vdd, with nothing to settle and no standing current. The block bench drives each of its sixteen paths through its own ``ctrl``, so it applies the same lead, and prints the step from code 0 to code 1 on its own (139 ps at tt against 145 ps for the mean step).
     - Delay-line block bench (``step01_ps``, ``lead_ps``), with ``make crossings`` at the ranges' crossings.
   * - 34
     - A replica-lag row at 0.8 vdd would measure precharge offsets, not the latch's decision: at ss the far word stands only 110 mV above 0.8 vdd when ``pre_b`` rises, and at 0.9 vdd there is no crossing at all.
     - serious
     - The property is checked directly instead. After calibration, the lookup and mismatch benches repeat both bit-15 misses after a hit at code R + 1, forced through a bench-side wrapper of the logic (``benches/cam_ctrl_boundary.sv``, which reads R from the logic's own register), and every word flag that reads a match there is counted. The lag at 0.8 vdd and both match lines' levels at the end of precharge and at that strobe are printed with no row.
     - ``boundary_flags`` at every corner and ``boundary_flags_mismatch`` in every mismatch sample (``boundary_wrong_flags``, zero), with ``boundary_margin_ps`` printed beside the count; ``tests/test_boundary_post.py`` and ``tests/test_boundary_wrapper.py``.
   * - 35
     - A two-row stack cannot show that the tiles abut. Stacked above word 15, the replica's energizer tie landed on word 15's vdd rail and its ``pre`` wire on the ``pre_b`` strap, its ``pre`` inverter lay outside the row, and two unmirrored rows put their met1 rails 0.10 um apart.
     - serious
     - The replica row is a tile with the word row's outline, its ``pre`` inverter inside its first energizer bit and its energizer inputs tied inside it. ``array_top`` holds words 13, 14 and 15 and the replica at the floorplan's pitch and orientation, with its own schematic (``cells/array_top.sp``).
     - DRC and LVS of ``array_top`` in ``signoff/word_row.toml``.
   * - 36
     - Too many runs in one step. Energy, the replica's neighbours, the boundary check and the recorded runs (drift at five corners, the crossings, forty mismatch samples) would have held more than three hours of runs after integration.
     - minor
     - Energy comes first, with the tiles, ``array_top`` and the generated loads. The replica's neighbours, the boundary check and the recorded runs follow the model.
     - Cases 34, 40, 41 and 42.
   * - 37
     - A planted fault in the model's figures that nothing catches. A delay-line stage sized wrong moves the model's strobe delays, but the model takes its parameters from the same faulty line, calibration absorbs the slip, and the latency comparison runs at the calibrated code.
     - serious
     - The model bench prints its smallest and largest delay step over the sixteen codes, and rows of the project's own hold them to the plan's 100 to 230 ps at every corner. The planted fault draws the starved nmos of stage 12 twice as long, above every calibrated code.
     - ``model_step_min`` and ``model_step_max`` at every corner, and the fault ``delay_stage12_long`` against ``model_step_max``.
   * - 38
     - The logic bench has no corner, and the model's parameters exist only in the model bench's run folders, which benches do not share.
     - minor
     - The logic bench runs on a committed parameter set (``tests/cases/model_logic.params``), and varies only the replica's crossing in copies in its own run folder.
     - ``logic_bench`` and ``logic_reset``.
   * - 39
     - A search at code 14 or 15 left the shared footer node of the delay stages at 0.19 to 0.32 V at ss, floating while ``start`` was low, so the next search's first stage started 15 to 24 ps late and the longest step read 232.9 ps against 230 ps (model bench, timing deck).
     - serious
     - A 0.42 um nmos driven by the inverted bias holds the footer node at vss between searches, when no starved device conducts.
     - ``model_step_max`` at every corner, measured on the second of two back-to-back searches at each code.
   * - 40
     - The replica's ``pre`` ran on the wl track beside the replica's match line and coupled 4.0 fF into it, while a word's match line has its static word line there. At the rise of ``pre_b`` the replica stood 101 to 136 mV above word 15 at tt and ss, so the replica lag (98 to 298 ps over the corners) was made of offsets, not of a copy plus the replica's own lag.
     - serious
     - The replica's wl track carries vss over a word line's length, its bit-line columns are tied to vss, and ``pre`` runs on a met1 track above the chargers. The replica's match line then carries 0.013 fF to ``pre`` and stands within 4 mV of word 15's at the rise of ``pre_b`` in calibration. The lag grew to 239 ps at tt and 299 ps at ss, and the bit-15 data devices were trimmed from 0.48 to 0.40 um (134 to 378 ps). A trial at 0.30 um gave a boundary margin of -146 ps at ss and a lag at 0.8 vdd of 19 ps in one mismatch sample, so it was not kept (design notes).
     - DRC and LVS of ``replica_row`` and ``array_top``; ``replica_lag``, ``replica_lag_mismatch``, ``boundary_flags`` and ``boundary_flags_mismatch``.
   * - 41
     - The crossings of the ranges and the supply drift at four corners had not been run on the drawn rows, and the row deck strobes at a fixed time.
     - minor
     - The row deck keeps its fixed strobe, since the lookup bench covers the same row at the macro's strobe. The crossings and both drift decks at every corner are recorded make targets, rerun on the drawn rows.
     - ``make crossings`` (``doc/crossings.md``) and ``make drift`` (README).
   * - 42
     - Ten mismatch samples of one seed show little of the strobe margin's spread, which two single pull-down paths and the place of the calibrated boundary inside a step set.
     - minor
     - A recorded run of forty samples at ss, 1.62 V, 85 C with a seed that CI does not use prints the least, mean and sigma of the margin and both lags, the spread of R and the margin's mean less three sigma (``benches/mismatch_stats.py``).
     - ``make mismatch-long`` (README), ``tests/test_mismatch_stats.py``.
   * - 43
     - The energy row left out ``cam_ctrl``, whose routed cells clocked 23 registers every cycle (macro 6.29 pJ).
     - serious
     - A clock gate on the registers, and bit-line drivers that take the key only during writes.
     - ``energy_macro``, array bench.
