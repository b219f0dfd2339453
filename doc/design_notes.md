# Design notes

Each entry is a failure met while the macro was brought up, with its cause and the fix that was kept.

## Control delays ten times too long

The first `ctrl` used inverters of 0.8 um length for the discharge pulse and the precharge window. At tt each stage took about 330 ps, so the precharge window alone lasted 2.3 ns. The self-loading of a long-channel inverter grows with the square of its length. The stages now use 0.45 um, which gives about 110 ps a stage at tt.

## nsl_en latch not set

The set pulse of the `nsl_en` latch came from three minimum inverters and lasted about 80 ps, shorter than the latch takes to flip, so `nsl_en` never rose and every single miss read as a hit. The pulse stages now have 0.45 um channels and last about 300 ps.

## Hit match line drooped by 0.5 V

On an exact hit the rising NOR search lines connect the match line to the empty nodes between the search and data devices of twelve cells. The charge sharing pulled the match line from 1.8 V to 1.3 V, and the coupling of the falling search lines took it to 1.1 V. A half-latch keeper (a 0.42/1.0 um PMOS driven by an inverter on the match line) now restores a hit to the rail. It slows a single miss by less than the 7 to 1 ratio of the pull-down to the keeper at ss, and the replica row carries the same keeper.

## Precharge too slow

With 1.0 um series PMOS in the energizer and a 0.84 um precharge PMOS, a match line took 1.0 ns to reach 0.9 vdd at tt. The energizer PMOS are now 1.68 um and the precharge PMOS 1.26 um, which reach 0.9 vdd in about 0.55 ns at tt.

## Energizer miss lifted the match line to 0.53 V

After an exact hit, the nodes between the search and data devices hold about vdd - Vt. When the next search missed only in an energizer bit, the rising NOR search lines shared that charge onto the empty match line and lifted it to 0.53 V at tt, a third of a volt below the latch threshold. Each row now has a clamp NMOS on its match line, driven by the inverse of `en`, so a row whose energizer bits miss holds its match line at ground through the whole search and in standby.

## Periphery left unpowered by a long port list

With the supplies last in the 156 ports of `cam_periphery`, ngspice renamed the node `vdd` of the instance line to `{vdd}`, the name of the supply parameter, so the whole periphery floated while the array was powered. A small deck with 150 ports showed the same substitution. The supplies now come first in the port list of every block with a long one.

## Operating point failed with the logic in the loop

The first lookup run reported that gmin and source stepping had failed, and the control nodes sat near 0.27 V for the whole run. That run still had the unpowered periphery of the previous note, which is the likely cause of both. The benches were switched to start the transient with `uic` from the `.ic` values before that cause was found, and they still do, while the logic holds `rst` high for the first two clocks so that every block is forced to its idle state. Whether the operating point now converges without `uic` has not been run again.

## Back-to-back requests gave a PWL with repeated times

A request released and the next one asserted at the same instant gave two points with the same time, which ngspice reports as non-increasing. The stimulus generator now keeps only the later level at any instant.

## Transient step pinned at 20 ps

With `tran 20p` the step never grew past 20 ps, even through the 1 us clock stop, and the lookup bench took 9.5 minutes at tt. A 100 ps maximum step lets the idle stretches run quickly while the error control still resolves every edge.

## d_cosim delayed every logic output by 1 ns

Besides its bridges, the d_cosim instance has a `delay` of its own that defaults to 1 ns. It is set to 1 ps, as are the bridge delays, so that `req` follows the clock edge as the gate-level logic would.

## A windowed bridge doubled the clock edges

An `adc_bridge` with `in_low` below `in_high` turns each clock edge into 0 to x to 1, which Verilog takes as two rising edges, so the reset synchroniser released after one clock and calibration stepped twice an edge. The clock and the control inputs now use one threshold at half supply. Only `rflag` keeps the window (0.4 to 0.6 vdd), so that a flag caught between levels reaches the logic as unknown and counts as too early.

## Delay line not idle before the next request at ss

At ss the strobe of the first calibration searches came about 2.3 ns after `nsl_en` rose, and the reset then rippled stage by stage through the unstarved devices at nearly the speed of the active edge. Stages 13 to 15 were still set when the next request arrived, 12 faults in the idle check. Every stage from the second on now has its own PMOS gated by `start`, so the whole line clears at once when `nsl_en` falls.

## Single-miss crossing taken from the discharge

The margin measure first looked for the match line crossing half supply from the request on. After an exact hit the line is still high at the request, so the crossing found was the discharge at the start of the search, and the searches that follow a hit dropped out of the worst case. The crossing is now searched from the end of precharge. The corrected figures at ff, sf and fs were 218, 537 and 344 ps against 277, 591 and 477 ps before.

## Sign-off time-outs in the stock ngspice

The whole sign-off, run in a clean clone with the stock ngspice build that CI uses, was many times slower a run than the same benches had been during design. Each lookup run had used 30 CPU-minutes and was still running when the time-out neared. On the first 60 ns of the lookup bench the stock build took 4.0 CPU-minutes with the default Sparse solver and 2.1 with KLU, so every bench deck now sets `.option klu`, and the configuration multiplies the bench `minutes` (lookup 20, array 30, standby 20, mismatch 15) by `patience = 4`.

## Energizer late with the real search-line loads

The lookup bench had loaded the energizer search lines with off pass-gate diffusion only. With the on transmission gates, miss nodes and energizer gates of the other fifteen words on one line, `slb0` took 400 ps to fall from 90 % to 10 % at tt behind the 0.84 um pull-down of `esl_driver`, and `en` reached 90 % only 50 ps before the end of `dis`. The output stages are now 4.0/2.0 um and `slb` is driven straight from the key pin, one stage ahead of `sl`. After the discharge pulse was shortened (below), `en` reaches 90 % 85 to 145 ps before `dis` ends at the five corners (`hit_after_energizer_miss`, schematic).

## Replica led the far word

The replica's bit-15 pull-down was already longer than a stored cell's, yet the replica crossed half supply 55 to 136 ps before word 15's bit-15 miss after a hit. The nodes between the search and data devices of a word that has just hit hold about vdd - Vt, while the replica's start each search empty, because its match line discharges through them every time. The charge they take off the match line outran the weaker pull-down. Each of the replica's 24 stack nodes is now charged through an nmos from vdd during precharge, which stops at vdd - Vt as the search device does. With devices equal to a stored cell's, the replica then tracked word 15 within 5 ps at every corner in a row-pair deck.

## Replica lag that shrank or reversed at ss

Three ways of adding the lag were tried in the row-pair deck. A longer search device gave lags that did not grow with length and fell below zero at ss for 0.2 and 0.25 um, because at this width the kit's nmos model has separate parameter sets (bins) for 0.15 to 0.18, 0.18 to 0.25 and 0.25 to 0.5 um. Extra drain capacitance on the replica's match line made the replica earlier at ss, because its precharge fell further short of the supply in the window. A longer data device at the bottom of the bit-15 stack gave a lag that grows with length at every corner and leaves the precharge alone, so the replica first used 0.35 um there, which gave lags of 44 ps at sf to 108 ps at fs in the lookup bench.

## Replica lag below zero in a mismatch sample

With the 0.35 um data device, one of the ten mismatch samples at ss, 1.62 V and 85 C had the replica 15 ps ahead of word 15, and the lag spread from -15 to 228 ps. The kit gives a minimum nmos (0.42/0.15 um) a threshold sigma of about 55 mV, so word 15's bit-15 crossing alone has a sigma of about 45 ps at that corner (499 to 667 ps after `nsl_en` over the samples), and the lag a sigma of about 65 ps. Splitting the replica's path into two or four parallel stacks cut the lag sigma only from 50 to 40 ps in thirty row-pair samples, because word 15's own spread dominates, and it lost the tracking over the corners. The data device was then made 0.45 um long, which put the mean lag at about three sigma at that corner (74 to 261 ps in thirty row-pair samples).

## Margin after a supply rise short at fs

With 0.45 um data devices in the replica's bit-15 stacks, the `drift_up` deck at fs (calibrated at 1.62 V, searched at 1.98 V) gave a strobe margin of 148 ps. The step of the delay line grows faster than the match-line discharge time as the supply falls, so a code found at 1.62 V strobes about one step earlier, relative to the crossing, at 1.98 V. At fs calibration had ended at R = 3 and code 6. The data devices are now 0.48 um long, which moves the replica 12 to 28 ps later at the five corners (lookup bench). R is 4 at fs, and the margin after a supply rise is 159 to 280 ps at the five corners, lowest at ff (drift decks, schematic).

## Calibration boundary at R = 1

With the delay line started at the end of the precharge window, calibration ended with R = 1 at ss, sf and fs. Code 0 strobed more than two steps before the replica crossed, but the flag latch reads a falling match line as a miss while it is still at 0.75 to 0.9 vdd, because the line keeps falling while the latch resolves. The boundary therefore lies 60 to 170 ps ahead of the half-supply crossing, depending on the corner. The start was moved two stages earlier in the precharge timer (`pre_t3`), and R is now 3 or 4 at every corner.

## Delay-line reset fought the starved pull-downs

When the start fell, each set stage's reset pmos pulled its slow node up while the starved nmos, still biased and with its foot device still on, pulled it down. The reset took 0.51 of the line's 0.66 pJ per search at tt. The foot devices of all fifteen stages now return through one 4.2 um footer gated by the start, which cuts the reset to 0.28 pJ. The footer lengthened the steps by about 2.5 %, and a 2.2 um bias mirror restores them (106.8 to 112.3 ps at ff, 220.1 to 228.0 ps at ss, delay-line block bench).

## Minimum-length pmos leaks at the fast corner

The standby current at ff, 1.98 V and 85 C was 8.0 uA. An off pmos of 0.15 um length leaks 57 nA per um of width there, against 1.45 nA at 0.18 um and 0.05 nA for an nmos, so the off pull-ups of the idle drivers set the current. The idle-off pull-ups of the search-line, word-line and bit-line drivers, the flag latches, the output stages of `ctrl` and the energizer search-line drivers are now 0.18 um long and 1.2 times as wide. The stb and tap-mux pull-ups stay at 0.16 um, because at 0.18 um code 0 strobed 35 ps later at ss.

## Floating match lines drifted up

A match line discharged in a search was left floating once the search lines fell, and the falling lines coupled it to -0.22 to -0.35 V. It did not stay there: the precharge pmos, whose source `en` sits at vdd in every row whose energizer bits match the key, leaked it up. At ff it crossed 0.5 V 327 ns into a clock stop and switched its keeper at about 740 ns, and a lone row drew up to 23 uA through its keeper inverter on the way. The clamp of every row is now driven by NAND(`en`, `active`), where `active` follows the `armed` latch of `ctrl`, so every match line is held at ground from the end of one search to the discharge pulse of the next. The standby bench now reads every match line within 0.2 mV of ground over the clock stop.

## Bias on for the whole request

`bias_en` was `go` or the `nsl_en` latch, so the delay-line bias (about 90 uA) stayed on for the whole high phase of `req`, 4 ns, although the strobe is done after 2.5 ns at tt. It now follows `armed`, from the discharge pulse to `done`, which saves about a third of the bias energy.

## Delay step under the plan's floor at a crossing

At ff, 1.98 V and 0 C, a crossing of the ranges outside the locked corners, the shortest step of the delay line is 99.1 ps against the plan's floor of 100 ps (delay-line block bench, `make crossings`). It is the step from code 7 to code 8, where the tap mux changes from one precharged half to the other, and it is 3 % under the mean step. The longest step, at ss, 1.62 V and 0 C, is 228.0 ps, 2.30 times the shortest, so a change of the bias current alone would move one end out as it brought the other in. The step grows 1.48 to 1.64 times from 1.98 to 1.62 V, more than the match line does, and a bias with less gain from the supply is the fix. It is not made yet. The lookup bench at the same crossing meets every row, with a strobe margin of 255 ps. The diode-stack reference of the mirrored bias (below) was the attempt at that fix, and it did not meet both ends. With the starved devices' gates at vdd the shortest step at ff, 1.98 V, 0 C is 93.8 ps and the longest at ss, 1.62 V, 0 C 222.0 ps (delay-line block bench, schematic), so the case stays open.

## Delay-line crossings killed for memory

The first `make crossings` started the eight delay-line block runs beside the four lookup and standby runs. A delay-line run holds about 4.4 GB, so seven of the eight were killed by the kernel, and the target still ended without an error because the runs were in the background. The delay-line runs now follow the others, two at a time, and any failed run fails the target.

## Rules met while drawing the row

The first drawing of `layout/word_row.py` failed five rules, each fixed in the script. The li strips over the taps ended 0.065 um past their first contact, short of the 0.08 um end enclosure (li.5 in both decks), so the strips now stop 0.2 um inside the cell with contacts from 0.45 um. The taps ran to the cell's side where the nwell also ends, short of the 0.18 um nwell overlap of an n-tap (Magic's diff/tap.10), so they now end 0.2 um inside. The energizer's and the `pre` inverter's pmos sat 0.155 um from the nwell's edge (Magic's diff/tap.8), so those cells are 0.1 um wider. A poly contact beside p-diffusion needs 0.235 um (Magic's licon.9 with psdm.5a), not the 0.19 um of the general rule, so the storage pmos row and the `pre_b` contact moved up. In replica bit 15 the li ended at the centre of a contact (KLayout's ct.4) and now covers it. LVS matched at the first run.

## Storage nodes of a nested drawn row

With the rows drawn, the lookup bench stopped at its first `.ic` line with a syntax error. `signoff` rewrites a schematic probe such as `v(xrow.xbit3.d)` into the extracted row's flat name `xrow.xbit3_d` only where the drawn cell is instantiated at the top of the deck. In the lookup, mismatch, drift, array and standby decks the rows sit inside `lookup_core` or `cam_core`, so the probe was left as written and named no node. The drawn row labels every storage node in its top cell as `xbitN_d` and `xbitN_db`, and those decks and their post scripts now use these names (`v(xcore.xword15.xbit3_d)`). The row deck, which instantiates the row at its top, keeps the schematic names.

## Drawn match line slower to precharge

On the extracted row, the row deck read an exact hit at 1272 mV at the strobe at ss, under the 0.8 vdd (1296 mV) that a hit needs. The match line reached only 1.10 V when `pre_b` rose, and the keeper brought it up by about 0.15 V a nanosecond after that. The drawn match line carries 15.4 fF of wire, against 5.8 fF in the schematic's estimate: 4.3 fF to the substrate and rails, 4.1 fF to the word line beside it and 3.7 fF to the crossing search lines. Every line of the drawn cells carries two to four times its estimate, and the miss nodes 4.4 to 5.4 fF because their wires run under the row to the energizer. The precharge pmos is now two fingers of 1.26 um, which brought the same hit to 1373 mV. Widening the energizer stack as well gave 1517 mV but delayed the bit-15 miss by another 100 ps at ss, so it was not kept. The lumped loads of the other words in `benches/lookup_core.sp` now take their wire capacitance from the extracted row (`benches/loads.py`).

## Strobe margin lost after a supply rise on the drawn rows

With both rows extracted, the `drift_up` deck at ff (calibrated at 1.62 V, searched at 1.98 V) gave a strobe margin of 134 ps against the 150 ps row. The replica's 0.48 um data devices slow mainly the later part of its fall: at ff and 1.98 V it crossed 80 % of the supply at 247 ps after `nsl_en`, together with the slowest real single miss (245 ps), and half supply at 538 ps against 414 ps. The flag latch decides near 80 %, so the lag that calibration sees was about zero, and at 1.62 V the replica's boundary sat just past the strobe of code 4, where a small change of the lag could not move R. The data devices of the NOR cells are now 0.64 um wide, which makes every real single miss fall sooner from the start while the replica keeps its stacks. The margin after a rise became 174 ps. The larger drains of the data devices took the hit at ss back to 1306 mV, so the five stages of the precharge timer in `ctrl` are now 0.5 um long instead of 0.45 um, which moves `nsl_en` from 2.22 to 2.39 ns after the request at ss and brings the hit to 1380 mV (0.85 vdd). With both changes the margin after a rise at ff is 233 ps and the lookup margins are 342 to 588 ps at the five corners.

## Energy on the drawn rows

The full-array bench with all sixteen rows extracted gives 6.16 pJ per random search at tt, against the 5.0 pJ row and 4.69 pJ on the schematic. The NOR search lines take 1.81 pJ (1.07 pJ on the schematic), the energizer search lines 0.69 pJ (0.32 pJ) and the array rail 0.55 pJ (0.36 pJ). Each search line carries 1.3 fF of wire a cell and each bit line 1.1 fF, against the 0.28 fF of a 2.8 um cell in the estimate, because the drawn cells are 5.2 um tall and their met2 lines couple to each other and to the rails. A miss node carries 4.4 to 5.4 fF, most of it the coupling between the three miss wires that share the channel under the row. The delay line and `ctrl` take 2.96 pJ against 1.5 pJ in the plan. Within one search at tt, the timing rail draws about 55 fJ every 0.25 ns from the discharge pulse to the reset of the line, although the line starts only about 1.2 ns after the bias, and the reset at `done` takes about 0.46 pJ (array bench, current of `vrail_timing` integrated in 0.25 ns steps). A shorter cell, wider spacing of the miss wires with the energizer moved next to the XOR cells, and less energy in the delay line and `ctrl` were each needed. The entries that follow record them.

## Decks with nested drawn rows no longer run on the schematic

Because the lookup, mismatch, drift, array and standby decks name the storage nodes of the drawn rows by their extracted names (`xbit3_d`), `signoff sim --schematic` on those decks stops at their `.ic` lines. Their schematic figures in this document and in the README come from runs made before the rows were drawn.

## Energy floors on the drawn loads

With the rows drawn as tiles and every wire load written from the extraction of `array_top`, the same circuit takes 6.22 pJ per random search at tt (`signoff sim signoff/towline_cam.toml array --corner tt` on the commit that added the tiles, extracted rows). Each supply has a floor, the charge that its loads must move in one search at 1.8 V, counted from the device sizes and the extracted wire with the gate capacitance of the kit's devices at tt (1.26 fF/um for an nmos and 1.10 fF/um for a pmos at 0.15 um, 0.74 and 0.52 fF/um of drain junction). The floors leave out every driver's own gates and junctions and every crowbar current.

| Supply | What the floor counts | Floor | Measured, same loads |
|---|---|---|---|
| vdd_nsl | 13 search lines rise and fall, each 29.6 fF: 17 search gates, 19.6 fF of wire, the driver's drains | 1.25 pJ | 1.73 pJ |
| vdd_esl | each energizer bit changes in half the searches: the rising line (40.9 fF) and the `miss` nodes of the 8.5 rows on it (5.9 to 7.7 fF each) | 0.48 pJ | 0.61 pJ |
| vdd_array | two energized rows and the replica: match line (27 fF) to 0.9 vdd, `en` and the energizer's stack nodes | 0.30 pJ | 0.55 pJ |
| vdd_ctrl | `nsl_en` 49 fF, `pre_b` 81 fF, `dis` 34 fF, `active` 42 fF and `delay_start` 44 fF, spine wire included | 0.81 pJ | 1.58 pJ |
| vdd_timing | `stb` 46 fF, about ten nodes of the stages that fire before the strobe, the bias at 20 uA for 1.5 ns | 0.36 pJ | 1.60 pJ |
| vdd_flag, vdd_write | no latch sets in most searches and no write runs | 0.0 pJ | 0.15 pJ |
| total | | 3.20 pJ | 6.22 pJ |

The array rail's excess is mostly coupling: the rising NOR search lines push charge back into the rail through the storage nodes (about 80 fJ), and the rail restores it when they fall (about 130 fJ). The search-line rails are within a third of their floors, while `ctrl` and the timing rail are two and four times theirs, so the cuts go there first.

## Flag latches held after the dis stage was cut

With the match-line discharge devices gone from `dis`, its output stage was cut to 2.0/0.84 um and the flag latch was reset through a single nmos on its `q` node. At ss the pulse then reached only 1.29 V for about 200 ps, too little for the 0.42 um reset device to overcome the latch's 0.42 um pull-up, so every flag that had once been set stayed set and the lookup bench counted 20 wrong flags at ss. The output stage is now 3.6/1.5 um behind a 1.26/0.64 um taper, which brings `dis` to 1.61 V at ss, and every one of seventeen latches resets at ss, sf and fs (a deck of `ctrl`, the spine loads and seventeen flag latches).

## Two diodes left the bias feed no headroom

A mirrored delay bias was tried with its reference gate set by two stacked nmos diodes, to give the step less gain from the supply. With standard-threshold diodes the gate sat at 1.46 to 1.58 V, which left the feed pmos no room at 1.62 V, and the reference collapsed at ss. Low-threshold diodes (`nfet_01v8_lvt`, 1/0.5 um) restored it. The mirrored bias was later replaced (next entry).

## Mirrored bias caught between settling and standing current

Enabled from the precharge timer a fixed lead ahead of the start, the mirrored bias (reference, pmos mirror and nmos diode, about 106 uA at tt) had to settle inside the lead, and its first step showed how far it had. A 0.84 um kick device on the pmos diode overshot the bias by about 7 % at ff, a 0.42 um one left the first step at ss at 238 ps against 213 ps for the later ones, and every cut of the standing current slowed the settling further: at 46 uA the first step at ss took 1.41 ns. Its energy stayed at 0.44 to 0.64 pJ a search at code 5 (one timing path with its own `ctrl`, schematic, tt). The starved devices of the line are now long nmos (0.42/0.45 um), and the bias drives their gates to vdd while the line runs and to ground otherwise, so each stage draws the current of an nmos with its gate at vdd, as the mirrored reference had given, and nothing draws a standing current or needs to settle. The bias costs 76 fJ a search at code 5 in the same deck, and the steps are 139 to 149 ps at tt (delay-line block bench), 105 to 116 ps at ff and 207 to 225 ps at ss (timing-path deck). A latch that turned the mirrored bias off at the strobe saved 86 fJ in that deck and went with it.

## First stage lighter than the others

With the stage enables added, the first stage lacked the reset device that every later stage carries on its slow node, so its step was 8 % short at tt. It now has the same device.

## Calibration at R = 1 after the later start

Starting the delay line at the end of the precharge window instead of two timer stages earlier moved calibration to R = 1 at ss and at ff (lookup bench), the lowest value that the row allows, with no room for a mismatch sample. One stage earlier (`pre_t4`) still gave R = 1 at ss and 2 elsewhere. The start is back at `pre_t3`, two stages before the end of the window, which gives R = 3 or 4 at the five corners, so the later start is not among the energy cuts. The wave now stops past the selected tap instead, and the stages beyond the code never fire.

## Energy attempts

Each attempt is one run of `signoff sim signoff/towline_cam.toml array --corner tt` (sixteen random searches, every row extracted, loads from the extraction of `array_top`), in pJ per search. The first column is the circuit before any cut on the same loads.

| Supply | Before cuts | Attempt 1 | Attempt 2 | Attempt 3 | Floor |
|---|---|---|---|---|---|
| vdd_array | 0.554 | 0.550 | 0.549 | 0.545 | 0.30 |
| vdd_esl | 0.609 | 0.609 | 0.609 | 0.609 | 0.48 |
| vdd_nsl | 1.732 | 1.595 | 1.596 | 1.595 | 1.25 |
| vdd_write | 0.050 | 0.051 | 0.051 | 0.051 | 0.0 |
| vdd_ctrl | 1.575 | 1.392 | 1.388 | 1.371 | 0.81 |
| vdd_timing | 1.599 | 1.140 | 1.109 | 0.735 | 0.36 |
| vdd_flag | 0.100 | 0.005 | 0.005 | 0.005 | 0.0 |
| total | 6.220 | 5.342 | 5.307 | 4.910 | 3.20 |
| most expensive search | 6.809 | 5.945 | 5.911 | 5.508 | |

Attempt 1 took the fixed charge out of `ctrl` and the search-line drivers and cut the timing rail's running time. `nsl_en` is the `nsl_en` latch's own node, raised by one 3.6 um pmos, and each `sl_driver` shares one 1.0 um footer between its two nands, so the line carries 13 footers and 26 minimum pull-ups instead of 55 um of gate. The match-line discharge devices left the flag latches, whose reset is one 0.42 um nmos on `dis`, and the output stages of `dis`, `pre_b`, `active` and the strobe driver are sized to their drawn loads. The delay line's stage k runs only when the code is at least k, so the wave stops at the selected tap. The bias was enabled from the precharge timer three stages ahead of the start instead of from the discharge pulse, and the line started at the end of the window. The flag rail fell from 0.100 to 0.005 pJ, because the latches' reset no longer passes through an inverter that switched in all seventeen of them each search. R fell to 1 at ss and ff.

Attempt 2 lowered the mirrored bias's current (a longer reference and nmos diode, a 4.4 um output mirror) and moved the start and the bias one timer stage earlier to lift R. The bias saved about 0.14 pJ at a given code, and the extra step that calibration then ran took most of it back.

Attempt 3 replaced the mirrored bias by a switched gate drive of long starved nmos, and moved the start back to two timer stages before the end of the window (R = 3 or 4). It meets the 5.0 pJ row with 4.91 pJ, above the plan's 4.5 pJ target. The largest excesses over the floors left are in `ctrl` (0.56 pJ, the timer stages and the tapers of its drivers), the NOR search-line drivers (0.35 pJ, the nand outputs that recharge at the end of each search) and the array rail (0.25 pJ, the replica's stack charging and the coupling of the search lines into the cells).

## Block bench's last idle check at ss

Now that `ctrl` holds the delay-line start until `done`, the block bench at ss, 1.62 V, 0 C read code 15's path not yet idle at its last check, 25.0 ns, because its third search was still ending there. Moving the check to 27.5 ns put it inside the fourth request, which the periodic request started at 26 ns, and every path failed it. The request is now a PWL of exactly three searches followed by a quiet tail, and the last check is at 27.5 ns. At ss every node is idle there (`idle_ok = 1`), and the steps are unchanged at 209.5 to 222.0 ps (`signoff sim benches/blocks.toml delay_line --corner ss`).

## Model searches that never ended

The first cut of the real-number model waited a fixed time from the request to the end of a search. With the logic bench's parameter set that time came before the flags at codes 14 and 15, the wait went negative, and Icarus took it as a very long one, so the model answered no later request and calibration read a stale `rflag` at boundaries 13 to never. The same cut read `code` at the rising edge of `req`, in the time step in which `cam_ctrl` moves it, and it could not see a second request during a search, because its one process was still waiting. The model now waits for absolute instants (no wait is ever negative), ends a search a fixed time after its own strobe (`t_done_ps`), reads `code` when the delay line runs (`t_nsl_ps` after the request), and a second process marks every flag unknown when a request arrives inside a search. The logic bench then passed all 23 runs.

## Footer of the delay stages left high after a long search

The model bench's timing deck measured the longest delay step at ss as 232.9 ps (code 13 to 14) against the plan's 230 ps, while the other steps were 199 to 217 ps. Saving the taps showed that at codes 14 and 15 the whole wave started late, tap 1 by 15 and 24 ps, and only on the second search at such a code. The shared footer node `stage_sink` floats while `start` is low, and the resets at the end of a search at code 14 or 15 left it at 0.19 to 0.32 V at ss, against near 0 V after shorter codes, so the first stage of the next search waited for the footer to discharge it. A 0.42 um nmos driven by the inverted bias now holds `stage_sink` at vss between searches, when no starved device conducts. The longest step at ss is 223.8 ps and the shortest at ff 105.7 ps (`signoff sim signoff/towline_cam.toml model --corner ss,ff`, schematic timing blocks).

## Replica match line beside its own pre

The replica's `pre` first ran on met1 along the wl track, beside the replica's match line over the whole row, and coupled 4.0 fF into it. A word's wl is static during a search, but `pre` swings full rail at both ends of the precharge window. At the rise of `pre_b` through half supply in the calibration searches, `rml` therefore stood at 1.56 V against 1.43 V on `ml15` at ss (0.96 against 0.88 vdd) and at 1.77 V against 1.67 V at tt, and the replica lag that calibration saw was made of these offsets more than of the replica's bit-15 stacks.

The replica's wl track now carries vss over the same length as a word's wl, tied to the rail in every bit, and `pre` runs on a met1 track at 2.95 um, over the energizer bits and the chargers, whose gates are contacted there. With the static line alone, `rml` carried 15.7 fF of wire against 16.6 fF on `ml15` and stood 34 to 36 mV (tt) and 40 to 44 mV (ss) above it at the rise of `pre_b`, because a word's match line also crosses its 32 bit lines (1.6 fF) and the miss wires. Each replica bit now also holds its two bit-line columns on met2, tied to vss and stopped 0.2 um short of the tile's edges so that word 15's bit lines end below them. `rml` then carries 17.0 fF of wire, 0.013 fF of it to `pre` (`array_top` extracted), and stands within 4 mV of `ml15` at the rise of `pre_b` at both corners. The replica's 0.48 um data devices are unchanged, so the lag that remains is the replica's own, and it is larger than before.

| Corner | Replica drawing | R | Code | Strobe margin (ps) | Replica lag (ps) | Latency (ns) | Wrong flags | `rml` and `ml15` at `pre_b` rise (V) |
|---|---|---|---|---|---|---|---|---|
| tt | `pre` on the wl track | 4 | 7 | 358 | 131 | 2.60 | 0 | 1.773, 1.672 |
| tt | vss on the wl track, bit-line columns | 4 | 7 | 353 | 239 | 2.60 | 0 | 1.675, 1.671 |
| ss | `pre` on the wl track | 3 | 6 | 290 | 185 | 3.70 | 0 | 1.562, 1.426 |
| ss | vss on the wl track, bit-line columns | 4 | 7 | 507 | 299 | 3.92 | 0 | 1.426, 1.422 |

The figures come from `signoff sim signoff/towline_cam.toml lookup --corner CORNER` with the rows extracted, and the levels are the first of the nine calibration searches, which the others follow within 5 mV.

## Replica lag trimmed on the redrawn tile

With static neighbours the replica lagged word 15's slowest single miss by 239 ps at tt and 299 ps at ss, and the excess held R at 4 and the latency at ss at 3.92 ns. The bit-15 data devices of the replica were shortened in two trials, each run with `signoff sim signoff/towline_cam.toml lookup mismatch` on the extracted rows.

| Bit-15 data devices | Lag, corners | Lag at 0.8 vdd, corners | Boundary margin at ss | Mismatch samples run | Least lag at 0.8 vdd in them | Boundary wrong flags |
|---|---|---|---|---|---|---|
| 0.48 um | 239 ps (tt), 299 ps (ss) | not printed then | not printed then | none | | |
| 0.30 um | 119 ps (tt), 152 ps (ss) | 47 ps (tt, ss) | -146 ps, R 3 | 4 | 19 ps (sample 3) | 0 |
| 0.40 um | 134 to 378 ps | 50 to 146 ps | 62 ps, R 4 | 10 | 57 ps (sample 8) | 0 |

At 0.30 um the latency at ss fell to 3.70 ns, but at ss the strobe of code R + 1 came 146 ps before word 15's half-supply crossing, so the flags there were right only because the latch decides near 0.8 vdd, and one mismatch sample kept a lag of only 19 ps at that level. The 0.40 um devices keep every boundary margin at the corners positive (41 to 145 ps) and every lag at 0.8 vdd at 50 ps or more. R and the latency at tt and ss are the same as with 0.48 um, since the boundary of R stays inside the same step there.

## Replica flag at code R + 1 with the key's other bit-15 polarity

The first cut of `boundary_wrong_flags` counted `rflag` with the words' flags. In the 0.30 um trial, mismatch sample 3 read `rflag` as a match in the two boundary searches whose key has bit 15 high, although every word flag was right. The replica discharges through the bit-15 path that `key[15]` selects, and each path has its own draw. Calibration ran with the key at 0, so it saw only the other path, and the slower path then reads a match one code above R + 1 in its own searches. A slower path lies on the safe side, because a calibration through it would end on a later code. The count of word flags is now `boundary_wrong_flags`, and the replica's reads at code R + 1 are printed as `boundary_replica_matches` with no row. The benches calibrate with the key at 0 only, so a replica path that is faster than the other is checked only when it is the one that calibrates.

## Model bench time

The model bench's timing deck runs its 32 requests in one run at a 15 ps step, about 130 s at tt, beside the rows deck and the flag latch's trials, so a corner takes about 180 s alone and the planted fault of the model's step row took 422 s of CI's fault phase. A split of the timing deck into two halves side by side, with the flag trials beside the rows deck, gave the same strobe delays to 0.05 ps at tt and cut a corner to about 115 s, but it ran four simulations a corner. In CI the five corners of the model bench then ran twenty simulations beside the array and standby benches, and the kernel killed both of those for memory, so the split was taken back. A larger time step was tried as well: a 60 ps ceiling ran the deck in 53 s but moved the strobe delays by 20 to 132 ps, so the 15 ps step stays.

## Delay-line crossings out of memory

The first `make crossings-delay-line` on the present delay line ran beside six lookup and mismatch simulations, and the kernel killed five of its eight runs (ngspice exit code -9). A delay-line run of the block bench holds 4.4 to 6 GB, so its runs must have the machine nearly to themselves. The three that finished are in `doc/crossings.md`.

## Logic clocked in every cycle

The full-array bench ran `cam_ctrl` through d_cosim, which draws no current, so the energy row counted the seven rails of `cam_core` alone. With the routed block as kit cells on a rail of its own (`flow/netlist.py` from the stock flow's `6_final.v` and SPEF), the logic drew 1.34 pJ a random search and the macro 6.29 pJ against the 5.0 pJ row. All 23 registers were clocked in every cycle, and the flow had built their tree from four `clkbuf_16`, although after calibration only the registers of the write sequence ever change. Each attempt below is one run of `signoff sim signoff/towline_cam.toml array --corner tt` (rows extracted, trtol 1), in pJ per random search.

| Supply | Routed logic as it was | Attempt 1 | Attempt 2 |
|---|---|---|---|
| vdd_array | 0.573 | 0.572 | 0.572 |
| vdd_esl | 0.611 | 0.611 | 0.611 |
| vdd_nsl | 1.601 | 1.601 | 1.601 |
| vdd_write | 0.051 | 0.051 | 0.001 |
| vdd_ctrl | 1.371 | 1.371 | 1.371 |
| vdd_timing | 0.744 | 0.744 | 0.744 |
| vdd_flag | 0.005 | 0.005 | 0.005 |
| cam_core | 4.955 | 4.954 | 4.905 |
| cam_ctrl | 1.337 | 0.055 | 0.055 |
| macro | 6.292 | 5.009 | 4.960 |
| user's clock buffer, counted in neither | 0.094 | 0.071 | 0.071 |

Attempt 1 put the registers behind the flow's clock gate (`OPENROAD_CLKGATE`, mapped onto `dlclkp_1`), enabled during reset release and calibration and in the two clocks of a write. With the flow's default clock tree the gate bought little: the tree still used `clkbuf_16`, balanced the gated branch against the root with chains of ten to fourteen delay buffers, added dummy loads, and its latency put a 1.29 ns hold buffer on `rflag` and left -0.24 ns of setup slack at the slow corner. The tree is now built on the gated register clock alone (three `clkbuf_4`, no latency balancing, no dummy loads), and the outputs carry no port buffers, since the buffer on `req` drew as much as the rest of the logic. The logic then draws 55 fJ a search, and the macro missed the row by 9 fJ. A deck of the routed block alone with each cell on a source of its own (not committed) put 46 fJ of a search in three cells, the AND gate that makes `req` (21 fJ), the clock gate and the request latch (13 fJ each).

Attempt 2 took the write rail out of the search. Each bit-line driver inverted `key` for its `bl` stage, so the inverter switched with every key bit that changed, about 50 fJ a search. The `bl` stage is now a nor of `key` and the complement of `we_hold`, whose output stays low between writes, and an inverter drives `bl` from it. A key bit of one no longer pulls `bl` low for a moment as `we_hold` rises, which a nand of `we_hold` and a gated complement would have done. The row deck writes and reads the row at tt and ss with no wrong read, and the lookup bench at ss, which writes word 15, gives no wrong flag, a margin of 506 ps and a latency of 3.94 ns, against 513 ps and 3.93 ns before. The standby current at ff rose from 1.63 to 1.64 uA.

A split of the delay line's bias, which held the starved gates of stages 8 to 15 at ground below code 8, saved only 14 fJ at code 7 on the model bench's timing deck and cost 20 to 52 fJ at codes 8 to 15, because an off stage's starved gate, with its source and drain at vdd, carries little charge. It was not taken.

## Time step of the full-array bench

Without the d_cosim instance the full-array deck ran at ngspice's default trtol of 7, where the decks with an XSPICE device run at 1 (ngspice reduces it and says so in the log). The delay line's slow ramps then took long steps. In a search at code 7, `tap` came 0.21 ns and `stb` 0.27 ns later than at a 20 ps step ceiling, and the core drew 32 fJ more than at trtol 1, 23 fJ of it on the timing rail. On the model bench's timing deck, the default trtol put the strobe of code 15 305 ps late against the 15 ps step, and trtol 1 put it within 30 ps. The deck now sets trtol 1. It runs 11,200 time points, against 10,400 with d_cosim, but the kit cells of the logic make each point about twice as costly, so the bench takes about 30 minutes on an idle core against 18 to 20 before. A trtol of 2 gave 4.965 pJ for the macro in 8,400 points and ran 35 minutes beside other runs, against 38 minutes for trtol 1, so trtol 1 stays.
