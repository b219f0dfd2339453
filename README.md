# towline-cam

towline-cam is a 16-word by 16-bit binary content-addressable memory macro for the address-lookup path of a low-power switch chip, in SKY130 (sky130A, 1.62 to 1.98 V, 0 to 85 C). A search compares a 16-bit key with every stored word at once and raises the match flag of each equal word.

The match lines use selective match-line energizers. The first three bits of each word are XOR cells whose outputs drive a three-input NOR (three series PMOS, three parallel NMOS). Its output `en` is the source of the row's precharge PMOS, so a match line is charged only when those three bits already match the key, and the other rows spend no match-line charge. Bits 3 to 15 are 10-transistor NOR cells on the match line. A replica row with a fixed miss in bit 15 and a current-starved delay line with a 4-bit code time the strobe, and the code is calibrated at start-up by the logic in `rtl/cam_ctrl.sv`.

## Block diagram

```
             key[2:0]        key[15:3]          key, wsel, we
                |                |                    |
           esl_driver x3    sl_driver x13      bl_driver x16, wl_driver x16
                |                |                    |
   +------------+----------------+--------------------+-----------------+
   | flag_latch | energizer, precharge, keeper, clamp | xor_cell x3 | nor_cell x13 |  word_row x16
   | flag_latch | energizer, precharge, keeper, clamp | off pass gates | charged stacks, lag in bit 15 |  replica_row
   +------------+----------------------------------------------------------+
         ^ stb             ^ dis, pre_b, active              ^ nsl_en
   strobe_driver <- delay_line <- delay_start --- ctrl <- req, we
          ^ code[3:0]      ^ bias <- delay_bias <- bias_en        ^
                         cam_ctrl (SystemVerilog): calibration, request timing
```

Word 0 sits next to the column drivers and word 15 is the far word, with the replica row above it. `cam_core` contains the sixteen word rows, the replica row and `cam_periphery` (control, delay line, drivers and flag latches). The macro's pins, timing, figures and curves are collected in the datasheet, `doc/datasheet.md`.

## Operation

Every phase of a search is timed from the rising edge of `req` by `ctrl`. A discharge pulse `dis` resets the flag latches while the energizer search lines settle to the new key, and the clamp of each row holds its match line at ground until `en` says that the row's energizer bits match. A five-stage timer then holds `pre_b` low, so that each row whose energizer bits match charges its match line through `en`. When `pre_b` rises, `nsl_en` drives one line of each NOR search-line pair high, and a missing bit discharges its match line. The strobe `stb` sets each flag latch whose match line is still high.

The delay line starts two stages before the end of the precharge timer (`delay_start`), so that code 0 strobes several steps before the replica crosses half supply, and the code that calibration finds lies inside the line. Each stage of the line is starved by a long nmos whose gate the bias drives to vdd from the start of the precharge window to `done`, and a stage beyond the code never fires, so the wave stops at the selected tap. The stages share one footer, which `start` turns on, and a small clamp holds the footer's node at vss while the bias is off, so a long search no longer delays the first stage of the next one. A latch `armed`, set by the discharge pulse and cleared by `done` or `rst`, gates the start and the bias, and drives `active`. Between searches `active` is low, and the clamp of every row holds its match line at ground.

The replica row copies word 15's slowest case, a bit-15 miss straight after an exact hit. Its stack nodes are charged to vdd - Vt during precharge, as a hit leaves them, and its bit-15 data devices are 0.40 um long, while the data devices of the real NOR cells are 0.64 um wide, so it crosses half supply 134 to 378 ps after the slowest real single miss at the five corners, and 80 % of the supply 50 to 146 ps after it (lookup bench, extracted rows). Its match line has the static neighbours of a word's, so both lines start the evaluation within 50 mV of each other. Calibration finds R, the largest code at which the replica still reads a match, by a successive-approximation search with two agreeing replica searches a step, and sets `code` to R + 3.

## Results

The word row and the replica row are drawn (`layout/word_row.py`), and every bench that holds them simulates their netlists as extracted by Magic (capacitance only), while the rest of the macro is simulated from its schematics with junction areas and estimated wire loads. In the lookup, mismatch and drift benches the fifteen other words are lumped loads, and the lines that reach every row carry their wire, all written by `benches/loads.py` from the extraction of `array_top` into `benches/array_loads.sp`. The lookup figures come from `signoff sim signoff/towline_cam.toml lookup --corner CORNER`, one run a corner, the others from the bench and corner named in each table. The whole `signoff run` of each configuration gives the same figures in `build/signoff/NAME/report.json`. The model's figures come from the model bench (`signoff sim signoff/towline_cam.toml model --corner CORNER`), whose parameters are measured on block decks at the same corner.

The figures below come from `signoff run signoff/towline_cam.toml` in the clean-clone `.ci/run` of commit 94534a7, which gave SIGNOFF PASS on both configurations, except the lookup rows (latency, strobe margin, replica lag, R), which come from the lookup runs of the redrawn and trimmed replica in the next table, and the energy, standby and flow rows, which come from `signoff sim signoff/towline_cam.toml array --corner tt`, `signoff sim signoff/towline_cam.toml standby --corner tt,ff` and `make flow` on the present circuit.

| Row | Limit | tt | Model, tt | Bench |
|---|---|---|---|---|
| search_typical, wrong flags | 0 | 0 | 0 in 10,000 random searches | lookup, extracted rows |
| cells_kept, flipped cells | 0 | 0 | | lookup, extracted rows |
| latency, request to valid flags | 6.0 ns | 2.60 ns | 2.53 ns (2.52 ns on transistors at the same code) | lookup, extracted rows; model |
| strobe_margin | 150 to 800 ps | 354 ps | | lookup, extracted rows |
| replica_lag (project row) | at least 30 ps | 184 ps |
| boundary_flags, wrong flags at code R + 1 (project row) | 0 | 0 | | lookup, extracted rows | | lookup, extracted rows |
| replica_code, R (project row) | 1 to 12 | 4 | 4 | lookup, extracted rows; model |
| row_reads, drawn word row alone | 0 | 0 | | row, extracted row |
| array_typical, wrong flags and flipped cells | 0 | 0 | | array, extracted rows |
| energy per random search, `cam_core` | 5.0 pJ | 4.90 pJ | 4.78 pJ, from the 94534a7 run | array, extracted rows; model |
| energy_macro, energy per random search of the macro, `cam_core` and the routed `cam_ctrl` on transistors (project row) | 5.0 pJ | 4.96 pJ | | array, extracted rows |
| standby current, 27 C, `cam_core` | 0.5 uA | 0.023 uA | 0.011 uA, from block idle currents, from the 94534a7 run | standby, extracted rows; model |
| standby current, ff, 85 C, `cam_core` (stretch) | 2.0 uA | 1.64 uA | | standby, extracted rows |
| model_latency, model against transistors | 15 % | | 0.24 % | model |
| ml_energy, match-line energy against every line precharged (stretch) | 25 % | | 18.5 % | model |
| model_step_min, model_step_max (project rows) | 100 to 230 ps | | 137.2 to 149.8 ps | model, schematic timing blocks |
| logic_bench, logic_reset | 0 | | 0 failures, 0 unknown outputs | logic |
| flow_routed and the four slacks | 0 violations, slack at least 0 | | 0, 0.000, 0.434, 0.678, 0.171 ns | flow |

Lookup bench at every corner, with the word row and the replica row extracted, from `signoff sim signoff/towline_cam.toml lookup mismatch` on the replica with 0.40 um bit-15 data devices (the loads of that run were written before the trim and differ by 0.01 fF on `sl15` and `slb15`). The replica lag is measured from the slowest bit-15 single miss of word 15 to the replica's crossing in calibration, at half supply and at 80 % of the supply (the trip column). The boundary columns come from the two bit-15 misses after a hit that every run repeats at code R + 1, the first code at which the replica reads a miss. The boundary margin is the strobe of code R + 1 less word 15's half-supply crossing, so a negative one means that the latch read the miss above half supply.

| Corner | Supply, temperature | Wrong flags | R | Code | Replica lag | Lag at 0.8 vdd | Strobe margin | Margin at code 8 | Latency | Boundary wrong flags | Boundary margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.80 V, 27 C | 0 | 4 | 7 | 184 ps | 73 ps | 354 ps | 500 ps | 2.60 ns | 0 | 65 ps |
| ss | 1.62 V, 0 C | 0 | 4 | 7 | 233 ps | 83 ps | 513 ps | 717 ps | 3.93 ns | 0 | 62 ps |
| ff | 1.98 V, 85 C | 0 | 5 | 8 | 195 ps | 65 ps | 365 ps | 365 ps | 2.08 ns | 0 | 145 ps |
| sf | 1.62 V, 0 C | 0 | 4 | 7 | 134 ps | 50 ps | 410 ps | 580 ps | 3.35 ns | 0 | 47 ps |
| fs | 1.62 V, 85 C | 0 | 4 | 7 | 378 ps | 146 ps | 442 ps | 617 ps | 3.32 ns | 0 | 41 ps |

No cell flipped at any corner. At the rise of `pre_b` the replica's match line stands 20 to 50 mV above word 15's after a bit-15 miss, against 101 to 136 mV when the replica's `pre` ran beside its match line (design notes). Before the redrawn tile the same runs gave R 3 to 4, lags of 98 to 298 ps and a latency of 3.70 ns at ss, on offsets rather than on the replica's own stacks. The latency at ss, 3.93 ns, is inside the plan's target of 4.0 ns.

The model bench at every corner, from the same run (`signoff sim signoff/towline_cam.toml model --corner CORNER` gives the same figures). The model calibrates through `cam_ctrl` on its own parameters, and the transistor search runs at the model's code.

| Corner | Model code | Latency, transistors | Latency, model | Error | Energy, model | Delay steps | Strobe margin, transistors |
|---|---|---|---|---|---|---|---|
| tt | 7 | 2.522 ns | 2.528 ns | 0.24 % | 4.78 pJ | 137.2 to 149.8 ps | 346 ps |
| ss | 7 | 3.778 ns | 3.794 ns | 0.41 % | 3.77 pJ | 198.7 to 223.9 ps | 494 ps |
| ff | 8 | 2.023 ns | 2.027 ns | 0.21 % | 6.11 pJ | 105.7 to 114.7 ps | 360 ps |
| sf | 7 | 3.220 ns | 3.226 ns | 0.19 % | 3.70 pJ | 166.7 to 185.7 ps | 397 ps |
| fs | 7 | 3.211 ns | 3.225 ns | 0.43 % | 3.98 pJ | 182.2 to 197.1 ps | 423 ps |

The delay-line block bench (`signoff sim benches/blocks.toml delay_line --corner CORNER`, every code three times, each path through its own `ctrl`) gave steps of 139 to 149 ps at tt, 105 to 114 ps at ff and 209 to 222 ps at ss, 1.62 V, 0 C, with the shortest step from code 0 to code 1 at every corner, on the delay line before its footer clamp was added, and has not been rerun since. It measures the first search after reset, while the model bench measures the second of two searches at each code, as the macro runs. The bias rises 550 ps ahead of the start at tt.

The mismatch bench (ss, 1.62 V, 85 C, ten fixed-seed samples, each recalibrated, rows extracted, the same run as the table above) gave no wrong flag, no boundary wrong flag and no flipped cell in any sample, with R from 3 to 4, replica lags from 211 to 428 ps at half supply and 57 to 172 ps at 80 % of the supply, strobe margins from 310 to 568 ps and latencies from 3.70 to 4.01 ns, each sample in nine calibration searches. In five samples the strobe of code R + 1 came before word 15's half-supply crossing, by up to 183 ps with the line still at 0.70 vdd (sample 6), and the latch read every miss there, because it decides near 0.8 vdd. In sample 6 the replica's flag read a match in the two boundary searches whose key has bit 15 high. The replica discharges through the bit-15 path that the key selects, calibration ran with that bit low, and the other path's own draw is slower, so that case lies on the safe side and is printed apart (`boundary_replica_matches`).

`make mismatch-long` ran forty samples at the same conditions with a seed that CI does not use (`signoff sim ... mismatch --samples 40 --seed 20261223`, summary by `benches/mismatch_stats.py`). No sample gave a wrong flag, a boundary wrong flag or a flipped cell, and R was 4 in 38 samples and 3 in two.

| Figure | Least | Mean | Sigma |
|---|---|---|---|
| strobe margin | 329 ps | 537 ps | 77 ps |
| replica lag, half supply | 146 ps | 368 ps | 94 ps |
| replica lag, 0.8 vdd | 30 ps | 144 ps | 49 ps |
| boundary margin at code R + 1 | -130 ps | 55 ps | 63 ps |
| latency | 3.74 ns | 4.00 ns | 0.06 ns |

The margin's mean less three sigma is 307 ps, above the 150 ps that the strobe-margin row holds at the corners. The replica's flag read a match at code R + 1 in 11 of the 160 boundary searches, every one with the key's bit 15 at the polarity that calibration did not use. The least lag at 0.8 vdd, 30 ps, is 2.3 sigma under the mean, so the boundary check rests on that level with little to spare in a sample much rarer than these forty.

The latency at ss, 3.93 ns, is inside the plan's target of 4.0 ns and the 6.0 ns limit, and the mismatch samples at 85 C reach 4.01 ns. It was 4.08 ns on the drawn rows before the energy cuts, and fell because the set pulse of the `nsl_en` latch now follows the end of the precharge window by one stage instead of three, and `nsl_en`, the latch's own node, rises in one stage from it.

The flag latch reads a falling match line as a miss while the line is still well above half supply, because the line keeps falling while the latch resolves. The boundary that calibration finds therefore lies ahead of the replica's half-supply crossing, and the strobe margin, which the specification measures from the half-supply crossing, lies between two and three steps plus the lag, less that lead. With the NOR cells' data devices at 0.42 um, the drawn replica crossed 80 % of the supply at the same time as the slowest real single miss (ff, 1.98 V, `drift_up` deck) and half supply 124 ps after it, because its 0.48 um data devices slow mainly the later part of its fall. The NOR cells' data devices are therefore 0.64 um wide, so that a real single miss falls sooner than the replica from the start.

### Drawn word row

`layout/word_row.py` draws the XOR cell, the NOR cell and the energizer as cells of their own and builds the word row and the replica row from them, with plain rectangles in `klayout.db` under the kit's ordinary rules. Every cell has the same tracks: the vss rail at the bottom, the sl and slb gate contacts, the match line, the word line, the storage nmos, the storage pmos and the vdd rail on top, and every cell ties its own wells. Bit lines, search lines and the spines that reach every row (`dis`, `pre_b`, `active`, `stb`) run vertically on met2 over the whole pitch, so rows stacked at the pitch join them. From left to right the row holds the precharge pmos with the keeper and clamp (7.3 um), the energizer (3.0 um), the three XOR cells (5.4 um each) and the thirteen NOR cells (3.4 um each), so bit 15 is farthest from the flag latch. The three miss wires from the XOR cells to the energizer run on met3 over the XOR cells. Every port is labelled on metal in the top cell, and every storage node as `xbitN_d` and `xbitN_db`.

The row is a tile of the array. A tile spans 4.63 um from the middle of its vss rail to the middle of its vdd rail, and alternate rows are mirrored so that neighbours share a rail with its tap strip. The replica row is a tile with the same outline, with its ties and its `pre` inside it. Its wl track and its bit-line columns are tied to vss, so that its match line has the static neighbours of a word's, and its `pre` runs on met1 above the chargers of bits 3 to 14. `array_top` places words 13, 14 and 15 and the replica at the array's pitch and orientation, so that DRC and LVS see both rail junctions and the replica's.

| Cell | Width | Height (outline) | Area (`signoff run signoff/word_row.toml`) |
|---|---|---|---|
| nor_cell | 3.4 um | 5.23 um | 17.8 um2 |
| xor_cell | 5.4 um | 5.23 um | 28.2 um2 |
| energizer | 3.0 um | 5.23 um | 15.7 um2 |
| word_row | 70.7 um | 5.23 um | 369.8 um2 |
| replica_row | 70.7 um | 5.23 um | 369.8 um2 |
| array_top (three words and the replica) | 70.7 um | 19.18 um | 1356 um2 |

The seventeen tiles of the array take 70.7 um by 79.3 um (17 pitches and the two outer rail edges), 5607 um2, computed from the pitch.

![The drawn word row](doc/word_row.png)

The picture is rendered by `make picture` (`layout/render.py`) from `build/gds/word_row.gds`. `signoff run signoff/word_row.toml` finds no DRC error in KLayout's or Magic's rules and an LVS match on all six cells, `array_top` included, and runs the row deck (`benches/row.sp`) on the extracted word row at the five corners: the row is written through its word line by its own word-line and bit-line drivers and searched through its search-line drivers and `ctrl`, with a hit, a miss in each energizer bit, a bit-15 miss of each polarity straight after a hit, a miss in every bit and a last hit. A hit must read above 0.8 vdd and a miss below 0.2 vdd at the strobe, 3.6 ns after the request, and the sixteen stored bits must hold at the end.

| Corner | Wrong reads | Lowest hit | Highest miss | Bit-15 miss, half supply after `nsl_en` |
|---|---|---|---|---|
| tt | 0 | 1709 mV | 0.5 mV | 340 ps |
| ss | 0 | 1401 mV | 29 mV | 490 ps |
| ff | 0 | 1941 mV | 0.5 mV | 290 ps |
| sf | 0 | 1454 mV | 0.4 mV | 324 ps |
| fs | 0 | 1503 mV | 20 mV | 566 ps |

From `signoff run signoff/word_row.toml` on the present circuit (extracted row, the row deck at the five corners). The drawn lines carry two to four times the wire capacitance that the schematic estimated (in the tile the match line carries 16.7 fF against 5.8 fF, and a search line 1.15 fF a row against 0.28 fF), so the precharge pmos is now two fingers of 1.26 um and the precharge timer's stages are 0.5 um long, which bring a hit at ss to 0.85 vdd by the strobe (see the design notes).

### Energy by block group

The macro is `cam_core` and `cam_ctrl`. Each block group has its own supply pin on `cam_core`, and the full-array bench feeds each from its own source and the logic from a seventh. The logic in that bench is the stock flow's routed `cam_ctrl` as the kit's SPICE cells of `sky130_fd_sc_hd` on transistors, with the extracted wire of each net (`benches/cam_ctrl_cells.sp`, written by `flow/netlist.py` from the flow's `6_final.v` and `6_final.spef`), clocked and searching as the macro runs, with its outputs on the core's inputs. Energy per random search at tt, the mean of sixteen random searches, from `signoff sim signoff/towline_cam.toml array --corner tt` on the present circuit, with all sixteen word rows and the replica row extracted and every wire load written from the extraction of `array_top`. The first column is the circuit before the energy cuts on the same loads (commit 8b4470f, its logic not on transistors), and the floor is the charge that each group's loads must move in one search (see the design notes).

| Group | Supply | Before the cuts | Present circuit | Share | Floor |
|---|---|---|---|---|---|
| cells, energizers and match lines | vdd_array | 0.55 pJ | 0.57 pJ | 11.5 % | 0.30 pJ |
| energizer search lines and XOR outputs | vdd_esl | 0.61 pJ | 0.61 pJ | 12.3 % | 0.48 pJ |
| NOR search lines | vdd_nsl | 1.73 pJ | 1.60 pJ | 32.3 % | 1.25 pJ |
| bit and word lines | vdd_write | 0.05 pJ | 0.001 pJ | 0.0 % | 0.0 pJ |
| ctrl: dis, pre_b, nsl_en, delay_start, active | vdd_ctrl | 1.58 pJ | 1.37 pJ | 27.6 % | 0.81 pJ |
| delay line, bias and strobe driver | vdd_timing | 1.60 pJ | 0.74 pJ | 15.0 % | 0.36 pJ |
| flag latches | vdd_flag | 0.10 pJ | 0.005 pJ | 0.1 % | 0.0 pJ |
| `cam_core` | | 6.22 pJ | 4.90 pJ | 98.9 % | 3.20 pJ |
| `cam_ctrl`, routed, on transistors | its own rail | | 0.055 pJ | 1.1 % | |
| macro | | | 4.96 pJ | | |

The macro's row (`energy_macro`, 5.0 pJ) is met with 4.96 pJ and the core's (`energy`) with 4.90 pJ, above the plan's 4.5 pJ target. The most expensive search of the sixteen took 5.63 pJ. The user's buffer on the `clk` pin drew another 0.071 pJ a search, which neither figure counts. In a search after calibration `cam_ctrl` clocks none of its registers, so its 55 fJ go to the clock gate, the request latch and the AND gate that raises `req` and charges the core's `req` input. The cuts took fixed charge out of `ctrl` (less gate on `nsl_en`, no match-line discharge on `dis`, output stages sized to their drawn loads) and out of the timing rail, whose line stops at the selected tap and whose bias draws no standing current. The bit-line drivers take `key` only through a gate that `we_hold` holds shut between writes, so the write rail draws next to nothing in a search. The NOR search lines are the largest group, and the charge drawn as they rise is about their floor.

### Standby by block group

Clock stopped, data held, from `signoff sim signoff/towline_cam.toml standby --corner tt,ff` on the present circuit (rows extracted). The standby bench holds `cam_core` with the logic in d_cosim, so these figures leave out the leakage of `cam_ctrl`'s cells. Every match line stays within 0.3 mV of ground over the clock stop at both corners.

| Supply | tt, 1.80 V, 27 C | ff, 1.98 V, 85 C |
|---|---|---|
| vdd_array | 0.0093 uA | 0.681 uA |
| vdd_esl | 0.0011 uA | 0.190 uA |
| vdd_nsl | 0.0031 uA | 0.051 uA |
| vdd_write | 0.0028 uA | 0.057 uA |
| vdd_ctrl | 0.0037 uA | 0.444 uA |
| vdd_timing | 0.0021 uA | 0.152 uA |
| vdd_flag | 0.0005 uA | 0.066 uA |
| total | 0.023 uA | 1.64 uA |

The array rail at ff rose from 0.49 uA on the earlier schematic to 0.68 uA on the extracted rows of the present circuit, which also has the second precharge finger and the wider data devices. The share of each change was not run apart.

### Drift

The code is set once, by the calibration after reset. Two decks calibrate at one end of the supply range, move the supply of the core and the logic to the other end over 32 ns, and then search with the code found: single misses in bit 15 straight after exact hits, and exact hits straight after searches that miss in all three energizer bits. CI judges the `drift_down` and `drift_up` rows (no wrong flag, margin at least 150 ps) at ff. `make drift` runs both decks at every corner (`signoff sim signoff/towline_cam.toml drift_down drift_up --corner tt,ss,ff,sf,fs`, extracted rows, the replica with 0.40 um bit-15 data devices):

| Corner | 1.98 to 1.62 V: R, code, margin | 1.62 to 1.98 V: R, code, margin |
|---|---|---|
| tt | 4, 7, 428 ps | 4, 7, 299 ps |
| ss | 4, 7, 504 ps | 4, 7, 353 ps |
| ff | 5, 8, 523 ps | 4, 7, 257 ps |
| sf | 5, 8, 579 ps | 4, 7, 297 ps |
| fs | 4, 7, 433 ps | 4, 7, 311 ps |

No search gave a wrong flag. The stage current of the delay line follows the supply, but the step lengthens more steeply than the match line discharges as the supply falls: from 1.98 to 1.62 V the slowest single-miss crossing, counted from the request, comes 1.34 to 1.53 times later, and the step 1.48 to 1.64 times longer (delay-line block bench at ss and ff, 0 and 85 C, from `make crossings` on the mirrored bias that the line had before the energy cuts, not rerun since). A fall in supply after calibration therefore adds about one step of margin, and a rise takes about one away. At ff calibration at 1.98 V ends on code 8 and at 1.62 V on code 7, so a rise after calibration at 1.62 V leaves 257 ps, against 365 ps for the code calibrated at 1.98 V (lookup bench at ff). A pulse on `rst_n` recalibrates at the new supply, but no corner needed it to meet the rows.

Temperature drift is run by `make drift-temperature`, outside CI. The bench calibrates at one end of the temperature range, and a second run searches at the other end with that code forced (schematic before the rows were drawn, at the corner's supply, not rerun since):

| Corner | Calibrated at 0 C: code, margin | Searched at 85 C: margin (own code) | Calibrated at 85 C: code, margin | Searched at 0 C: margin (own code) |
|---|---|---|---|---|
| ss, 1.62 V | 6, 376 ps | 343 ps (7) | 7, 580 ps | 606 ps (6) |
| ff, 1.98 V | 7, 255 ps | 275 ps (7) | 7, 275 ps | 255 ps (7) |

No search gave a wrong flag. At ss the slowest single-miss crossing moves by 22 ps from 0 to 85 C, while the calibrated code moves by one, so the code calibrated hot keeps 606 ps cold and the code calibrated cold keeps 343 ps hot. At ff both ends calibrate to the same code.

The corners' crossings of the supply and temperature ranges are in `doc/crossings.md`.

### Logic bench and reset test

The logic bench runs `cam_ctrl` with the real-number model in Icarus (`benches/logic_tb.sv`, driven by `benches/logic_bench.py`), on the committed parameter set `tests/cases/model_logic.params`, so no transistor corner bears on it. The bench calibrates against every fastest-miss code from 0 to 15 and against a replica that never reads a miss, by moving `t_replica_ps` alone in copies written to its run folder, and against a replica that disagrees with itself at the boundary code, once and twice. Random searches and writes are presented through the `ready` handshake, and every flag is compared with the stored words. The reset test asserts `rst_n` at seeded points inside calibration, writes and searches, with `rflag` unknown, and counts every output of `cam_ctrl` that is unknown at a clock edge. From `signoff sim signoff/towline_cam.toml logic` (`make logic-bench`), 23 runs in under a second:

| Case | Result |
|---|---|
| fastest miss at codes 0 to 15 and never | code R + 3 (saturated at 15) every time, `cal_fail` only for never, eight calibration searches each |
| replica split at its boundary, once and twice | ten calibration searches, a second split counted as too early |
| handshake | 147 searches and 84 writes run with as many `req` and `we` pulses, 17 presentations with `ready` low and none of them run |
| flags | 288 searches, 4608 flags compared with the stored words, none wrong |
| reset | 20 resets, no unknown output from the first clock after reset on, calibration rerun each time |
| `failures`, `unknown_outputs` | 0, 0 |

### Calibration logic through the stock flow

`cam_ctrl` is placed and routed by the stock OpenROAD flow (ORFS, platform sky130hd) from `flow/config.mk` and `flow/constraint.sdc`, with `clk` at 125 MHz. `flow/run.py` runs the flow to the routed design, then times `6_final.odb` with its extracted parasitics in one OpenROAD session a corner, each with that corner's Liberty alone and a 5 % derate (late 1.05, early 0.95). The flow repairs both corners with a hold margin of 0.1 ns, and a hook after the clock tree (`flow/cts.tcl`) repairs timing with the port budgets taken from the built tree. The `flow` bench of `signoff/towline_cam.toml` runs the same script (`make flow`, about 80 s on two threads).

The registers of `cam_ctrl` sit behind one clock gate, the flow's generic `OPENROAD_CLKGATE`, which the platform maps onto `sky130_fd_sc_hd__dlclkp_1`. Its enable is high during reset release and calibration and in the two clocks of a write, so after calibration no register is clocked in a search or an idle cycle. The clock tree is built on the gated register clock alone (three `clkbuf_4`), without latency balancing or dummy loads, so the root of `clk` drives three pins: the clock gate, the request latch and the AND gate that makes `req`. Only the inputs carry port buffers, and the outputs drive the core directly.

| Figure | Limit | Value |
|---|---|---|
| routing violations, detailed route of the final design | 0 | 0 |
| setup slack, ss_100C_1v60 | at least 0 | 0.000 ns |
| hold slack, ss_100C_1v60 | at least 0 | 0.434 ns |
| setup slack, ff_n40C_1v95 | at least 0 | 0.678 ns |
| hold slack, ff_n40C_1v95 | at least 0 | 0.171 ns |

The setup slack at the slow corner is that of the request latch, which is transparent while `clk` is low and takes 0.52 ns of that phase for the path from the `write` input, whose input delay counts from the mean clock arrival at the registers, 0.98 ns after `clk` behind the clock gate and its tree. OpenSTA reports a latch that borrows as zero slack. The check that closes the path, `gate` settled 0.1 ns before `clk` rises at the AND gate, has 1.56 ns, and the next worst setup path, to `first_early`, 0.65 ns.

The routed block holds 209 cells, 54 of them tap cells, with 1325 um2 of cell area in a core of 69.0 by 68.0 um. The slow Liberty is the kit's ss_100C_1v60, and the colder ss_n40C_1v60, about 20 % slower, was not timed. Both corners use the flow's nominal extraction.

`req` is `clk` gated in one AND gate by the latch output `gate` and by the reset, so it is a clock. The SDC declares it a combinational generated clock on the `req` port, and the ports on the core's side count from it. OpenSTA infers no gating check for a gate that drives only a port, so the gate leg is checked by a data check against the AND gate's clock pin: `gate` must settle 0.1 ns before `clk` rises and may move only 0.1 ns after it falls. The reset leg needs no such check, because the synchroniser releases the reset while `gate` is low.

| Port | Counted from | Late limit | Early limit |
|---|---|---|---|
| search, write | mean clock arrival at the registers | 2.5 ns | 0.3 ns |
| rflag | req | 5.5 ns rising, 1.0 ns falling | 0.2 ns |
| rst_n | asynchronous | 8.0 ns to the synchroniser | no hold check |
| code | req | settled 2.0 ns after req | held until 2.0 ns before req |
| we | mean clock arrival at the registers | settled 1.0 ns before the rising edge | 0 |
| rst, ready, cal_fail | mean clock arrival at the registers | settled 4.0 ns before the rising edge | 0 |

## Interface

| Port | Direction | Function |
|---|---|---|
| clk | in | 125 MHz clock of `cam_ctrl` |
| rst_n | in | asynchronous reset, low active; calibration starts after its release |
| search | in | search request, presented in the cycle before the search runs |
| write | in | write request, presented in the cycle before the write runs |
| key[15:0] | in | search key and write data, changed at the rising edge that starts the operation |
| wsel[15:0] | in | one-hot word select of a write, changed with `key` |
| match[15:0] | out | match flags, valid 6 ns after the rising edge that started the search and held until the next search |
| ready | out | high in the cycles in which a search or write presented now will run in the next cycle |
| cal_fail | out | no code read the replica as a miss |

A search runs in one clock. `req` is high during the high phase of that clock, so `key` must be valid from its rising edge until the flags are valid. A write takes two clocks. `key` and `wsel` change at the first rising edge and are held through the second clock, `we` is high from the falling edge of the first clock to the falling edge of the second, and no operation is launched in the second clock. The bit lines are released by `we_hold`, a copy of `we` delayed past the fall of the farthest word line.

`ready` is high in exactly the cycles in which a presented `search` or `write` will run in the next cycle. It is low during reset and calibration, and in the first clock of a write, which is the cycle in which the next request would otherwise be presented. A request presented while `ready` is low is dropped, and a user that presents requests only while `ready` is high loses none. At most one of `search` and `write` may be presented in a cycle, since a write wins over a search.

The transistor core (`cam_core`) has one supply pin a block group, all at the same voltage on the chip: `vdd_array` (word rows and replica), `vdd_esl` (energizer search-line drivers), `vdd_nsl` (NOR search-line drivers), `vdd_write` (bit-line and word-line drivers), `vdd_ctrl`, `vdd_timing` (delay line, bias and strobe driver) and `vdd_flag` (flag latches), with one `vss`. The separate pins let the full-array and standby benches measure each group.

## Building and testing

The project needs these tools, all present on the `chip` machine image: `signoff` (the project's sign-off command), ngspice 45 with its d_cosim code model and the `ivlng` library, Icarus Verilog, Magic and Netgen (which `signoff` runs for DRC, LVS and extraction), KLayout, OpenROAD and Yosys with the stock OpenROAD flow (ORFS) under `/opt/orfs/flow`, the sky130A kit under `$PDK_ROOT`, and Python 3 with numpy and the `klayout` module (`$PYTHON_EXE`, or `python3` where it has the module). `pytest` and matplotlib are installed from `requirements.txt` by `make test`.

```
make lookup     # builds the logic and runs the lookup bench at tt (the main job)
make test       # installs the Python packages, runs the pytest tests and signoff run on each configuration
```

`signoff` is the sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

The bench decks select the KLU solver, which ran the first 60 ns of the lookup bench in about half the CPU time of the default solver in the stock ngspice build, and the configuration sets `patience = 4` on the bench time-outs. ngspice lowers trtol to 1 in a deck with an XSPICE device, and the full-array deck, whose logic runs on transistors, sets it to 1 itself, since at the default of 7 its strobe came 0.27 ns late (design notes).

`make array`, `make standby`, `make mismatch` and `make model` run the other benches at tt, `make logic-bench` runs the logic bench and the reset test, `make flow` runs the stock flow on `cam_ctrl`, and `make blocks` runs the delay-line block bench (all codes, with the bias and strobe driver). `make plots` draws the datasheet's curves into `doc/` from the run folder of the last `signoff run` of `signoff/towline_cam.toml`, with matplotlib. `make drift` runs the two supply-drift decks at every corner, `make drift-temperature TEMPERATURE_CORNER=ss` the temperature drift (four runs, about 20 minutes, summary in `build/drift_temperature/summary.log`), `make crossings` the benches at the crossings of the ranges (results in `doc/crossings.md`, in two halves, `make crossings-macro` and `make crossings-delay-line`, whose runs hold up to 8 GB each), and `make mismatch-long` forty mismatch samples with a seed of their own (summary in `build/mismatch_long.summary`). These run outside CI. The stimulus files `benches/*_stimulus.sp` are generated by `benches/program.py` (`make stimulus`) and committed.

`make gds` draws the word row, the replica row and their three cells into `build/gds/` (also part of `make all`), and `make picture` renders `doc/word_row.png` from the drawn row with `layout/render.py`. `make loads` extracts `array_top` (`signoff extract signoff/word_row.toml array_top`) and writes `build/array_loads.sp` from it with `benches/loads.py`, and the committed `benches/array_loads.sp` is a copy of that file, which the `rebuilt` check of `signoff/word_row.toml` compares with the fresh one. `make logic-cells` (also part of `make all`, about 80 s) runs the stock flow on `cam_ctrl` into `build/flow` and writes `build/cam_ctrl_cells.sp` from the routed netlist and its SPEF with `flow/netlist.py`, and the committed `benches/cam_ctrl_cells.sp`, which the full-array bench simulates, is a copy of that file that the `rebuilt` check of `signoff/towline_cam.toml` compares with the fresh one. `make test` runs `signoff run` on `signoff/towline_cam.toml` and `signoff/word_row.toml` side by side.

`make test` also runs the Icarus test of the `ready` handshake (`tests/test_ready.py`), which presents searches and writes only while `ready` is high, with three seeds, and checks that every presented request runs and none presented while `ready` is low does.

## Repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block |
| layout | the drawing script of the word row and replica row, and the script that renders its picture |
| rtl | `cam_ctrl` and its d_cosim wrapper |
| model | the real-number model of `cam_core` and its Icarus testbench |
| flow | the stock OpenROAD flow's configuration, constraints, hook and script for `cam_ctrl`, and the writer of its routed netlist as kit cells |
| benches | ngspice decks, the programs of the benches and the post scripts that measure the waveforms |
| signoff | the sign-off configurations, the locked limits and the pending list |
| doc | the datasheet and its curves (`doc/plots.py`), design review, design notes, the crossings of the ranges and the picture of the drawn row |
| tests | pytest tests of the measurement code, the project's own test inputs (`tests/cases`), and the patches of the planted faults (`tests/faults`) |
