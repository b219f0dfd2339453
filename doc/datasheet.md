# towline-cam datasheet

towline-cam is a 16-word by 16-bit binary content-addressable memory macro in SKY130 (sky130A) for the address-lookup path of a low-power switch chip. A search compares a 16-bit key with every stored word in one clock and raises the match flag of each equal word. The first three bits of each word drive a selective match-line energizer that sources the row's precharge, so only rows whose first three bits match the key spend match-line charge. A replica row and a current-starved delay line with a 4-bit code time the strobe, and the code is calibrated after reset by the logic block `cam_ctrl`.

The macro is a transistor core (`cam_core`, hand-written SPICE on `nfet_01v8` and `pfet_01v8`, with the word row and the replica row drawn) and the synthesisable SystemVerilog logic `cam_ctrl`, which takes the user's requests, calibrates the strobe and launches every search and write.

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

Word 0 sits next to the column drivers and word 15 is the far word, with the replica row above it. Bit 15 is the NOR bit farthest from the flag latch.

## Pins

| Pin | Direction | Function |
|---|---|---|
| clk | in | clock of `cam_ctrl`, 125 MHz |
| rst_n | in | asynchronous reset, active low; calibration starts after its release |
| search | in | search request, presented in the cycle before the search runs |
| write | in | write request, presented in the cycle before the write runs |
| key[15:0] | in | search key and write data |
| wsel[15:0] | in | one-hot word select of a write |
| match[15:0] | out | match flags, held until the next search |
| ready | out | a search or write presented in this cycle will run in the next |
| cal_fail | out | calibration found no code at which the replica reads a miss |
| vdd_array, vdd_esl, vdd_nsl, vdd_write, vdd_ctrl, vdd_timing, vdd_flag | supply | block-group supplies of the core, all at the same voltage |
| vss | ground | common ground and substrate |

The core's block groups have separate supply pins so that each group's energy and leakage can be measured. On the chip they join one supply: `vdd_array` feeds the word rows and the replica, `vdd_esl` the energizer search-line drivers, `vdd_nsl` the NOR search-line drivers, `vdd_write` the bit-line and word-line drivers, `vdd_ctrl` the control block, `vdd_timing` the delay line, its bias and the strobe driver, and `vdd_flag` the flag latches.

## Operation

### Search

A search runs in one clock. The user presents `search` with `key` in a cycle in which `ready` is high, and `cam_ctrl` raises the core's request `req` for the high phase of the next clock. Every phase of the search is then timed from the rising edge of `req` by the self-timed control block:

1. A discharge pulse `dis` resets the flag latches while the energizer search lines settle to `key[2:0]`. The clamp of each row holds its match line at ground until its energizer output `en` says that the row's first three bits match.
2. A five-stage timer holds `pre_b` low, and every row whose energizer bits match charges its match line through `en`.
3. When `pre_b` rises, `nsl_en` drives one line of each NOR search-line pair high, and a missing bit discharges its match line.
4. The delay line, started two timer stages before the end of the precharge window, fires the strobe `stb` after the delay set by `code`. `stb` sets each flag latch whose match line is still high.
5. After the strobe, `done` ends the search. The delay line returns to idle through unstarved devices and its bias turns off.

`key` must be stable from the rising edge of the search clock until the flags are valid. The flags are valid at the search latency after that edge and stay valid until the next search's discharge pulse.

### Write

A write takes two clocks. `key` and `wsel` change at the first rising edge and are held through the second clock. `cam_ctrl` raises `we` at the falling edge of the first clock and drops it at the falling edge of the second, and the selected word line follows `we`. The bit-line drivers hold their data until `we_hold`, a copy of `we` delayed past the fall of the farthest word line. `ready` is low in the first clock of a write, so no operation is presented for the second.

### Timing

Times of the core are counted from the rising edge of `req` at half supply, which follows the rising edge of `clk` through one AND gate of `cam_ctrl` (0.48 ns at the slow Liberty corner of the routed logic).

| Parameter | Min | Typ | Max | Source |
|---|---|---|---|---|
| clock period | 8 ns | 8 ns | | |
| request to valid flags (search latency) | 2.08 ns (ff) | 2.60 ns | 3.93 ns (ss) | extracted, lookup bench |
| request to flags cleared by `dis`, which ends the previous result | 0.37 ns (ff) | 0.50 ns | 0.77 ns (ss) | schematic, model bench |
| request to `nsl_en` | 1.09 ns (ff) | 1.41 ns | 2.10 ns (ss) | schematic, model bench |
| `key` stable after the request | until the flags are valid | | | |
| least `we` pulse that writes a cell | 0.50 ns (ff) | 0.69 ns | 1.06 ns (ss) | extracted, model bench |
| `we` pulse given by `cam_ctrl` | | 8 ns | | |

### Handshake

`ready` is high in exactly the cycles in which a presented `search` or `write` will run in the next cycle. It is low during reset and calibration and in the first clock of a write. A request presented while `ready` is low is dropped. A write wins over a search presented in the same cycle.

### Calibration

After `rst_n` is released, `cam_ctrl` finds by a 4-bit successive approximation the largest code R at which the replica row still reads a match. Each probe runs two replica searches, which must agree. A pair that disagrees is repeated once, and a second disagreement counts as too early. The code is then set to R + 3, saturated at 15, and `ready` rises. Calibration takes eight searches, sixteen at most, one a clock. `cal_fail` is raised where R ends at 15, since then no code reads a miss.

The replica row copies the far word's slowest case, a bit-15 miss straight after an exact hit, and lags it, so the strobe at code R + 1 already comes after every real single miss. The two further codes are the strobe margin. The code is set once, after reset. A pulse on `rst_n` recalibrates, for example after a large change of supply.

## Operating conditions

| Parameter | Min | Typ | Max |
|---|---|---|---|
| supply, every core pin and the logic | 1.62 V | 1.80 V | 1.98 V |
| temperature | 0 C | 27 C | 85 C |
| clock frequency | | 125 MHz | 125 MHz |

The corners of the sign-off are tt (1.80 V, 27 C), ss (1.62 V, 0 C, high resistance and capacitance), ff (1.98 V, 85 C, low resistance and capacitance), sf (1.62 V, 0 C) and fs (1.62 V, 85 C). The mismatch run is at ss, 1.62 V and 85 C.

## Characteristics

The lookup, mismatch and drift figures below come from `signoff sim signoff/towline_cam.toml lookup mismatch` and `make drift` on the replica with static neighbours and 0.40 um bit-15 data devices (the runs that the README names). The energy, standby and flow figures come from `signoff sim signoff/towline_cam.toml array --corner tt`, `signoff sim signoff/towline_cam.toml standby --corner tt,ff` and `make flow` on the present circuit. Every other figure comes from `signoff run signoff/towline_cam.toml` in the clean-clone `.ci/run` of commit 94534a7, from the bench named in the last column, on the replica as it was drawn before. Extracted means that the word row and the replica row are simulated from their extracted netlists (capacitance only) with the rest of the core as schematics with junction areas and the wire loads written from the extraction of `array_top`. Schematic means blocks without a drawn row, and model means the real-number model on parameters that the model bench measured at the same corner. Minimum and maximum are over the five corners, with the corner in parentheses, and the typical value is tt. The curves are drawn by `doc/plots.py` from the same run's `spec/values.csv` and run folders (`make plots`).

| Figure | Min | Typ | Max | Limit | Source | Bench |
|---|---|---|---|---|---|---|
| wrong match flags and flipped cells | 0 | 0 | 0 | 0 | extracted | lookup |
| search latency, request to valid flags | 2.08 ns (ff) | 2.60 ns | 3.93 ns (ss) | 6.0 ns | extracted | lookup |
| strobe margin after calibration | 354 ps (tt) | 354 ps | 513 ps (ss) | 150 to 800 ps | extracted | lookup |
| strobe margin at code 8 | 365 ps (ff) | 500 ps | 717 ps (ss) | | extracted | lookup |
| largest code read too early, R | 4 | 4 | 5 (ff) | 1 to 12 | extracted | lookup |
| calibrated code | 7 | 7 | 8 (ff) | | extracted | lookup |
| replica lag behind the slowest single miss | 134 ps (sf) | 184 ps | 378 ps (fs) | at least 30 ps | extracted | lookup |
| replica lag at 0.8 vdd | 50 ps (sf) | 73 ps | 146 ps (fs) | | extracted | lookup |
| wrong flags of the bit-15 misses at code R + 1 | 0 | 0 | 0 | 0 | extracted | lookup |
| calibration searches | 9 | 9 | 9 | | extracted | lookup |
| mismatch, ss, 1.62 V, 85 C, ten samples: wrong flags | 0 | | 0 | 0 | extracted | mismatch |
| mismatch: strobe margin | 310 ps | | 568 ps | | extracted | mismatch |
| mismatch: wrong flags at code R + 1 | 0 | | 0 | 0 | extracted | mismatch |
| mismatch: replica lag | 211 ps | | 428 ps | at least 1 ps | extracted | mismatch |
| mismatch: latency | 3.70 ns | | 4.01 ns | | extracted | mismatch |
| margin after a supply fall, 1.98 to 1.62 V | 428 ps (tt) | 428 ps | 579 ps (sf) | at least 150 ps, at ff | extracted | drift_down |
| margin after a supply rise, 1.62 to 1.98 V | 257 ps (ff) | 299 ps | 353 ps (ss) | at least 150 ps, at ff | extracted | drift_up |
| energy per random search of the macro, `cam_core` and `cam_ctrl`, tt | | 4.96 pJ | 5.63 pJ (costliest of sixteen) | 5.0 pJ | extracted, `cam_ctrl` as routed kit cells | array |
| energy per random search of `cam_core`, tt | | 4.90 pJ | 5.50 pJ (costliest of sixteen) | 5.0 pJ | extracted | array |
| energy per random search, model | 3.70 pJ (sf) | 4.78 pJ | 6.11 pJ (ff) | | model | model |
| match-line energy against every line precharged | 18.5 % | 18.5 % | 18.5 % | 25 % (stretch) | model | model |
| standby current of `cam_core`, clock stopped, 27 C | | 0.023 uA | | 0.5 uA | extracted | standby |
| standby current of `cam_core`, ff, 85 C | | | 1.64 uA | 2.0 uA (stretch) | extracted | standby |
| delay step | 105.7 ps (ff) | 137.2 to 149.8 ps | 223.9 ps (ss) | 100 to 230 ps | schematic | model |
| model latency against transistors | 0.19 % (sf) | 0.24 % | 0.43 % (fs) | 15 % | model and extracted | model |
| routing violations of `cam_ctrl` | | 0 | | 0 | stock flow | flow |
| setup and hold slack, slow Liberty | | 0.000 ns (a latch that borrows), 0.434 ns | | at least 0 | stock flow | flow |
| setup and hold slack, fast Liberty | | 0.678 ns, 0.171 ns | | at least 0 | stock flow | flow |
| logic bench failures, unknown outputs after reset | | 0, 0 | | 0 | model | logic |

## Calibration and strobe

The delay step is set by long starved nmos in each stage of the delay line, whose gates the bias drives to vdd while the line runs. The wave stops at the selected tap, so a stage beyond the code never fires. The strobe delay against the code comes from the timing deck of the model bench.

![Strobe delay against code](strobe_delay.png)

A hit and a bit-15 single miss at tt, with the strobe. The missing line falls through half supply before `stb` rises, and the hit's flag rises after it.

![A hit and a single miss](search_waveforms.png)

The margin is measured from the half-supply crossing of the slowest single-miss match line (a bit-15 miss straight after an exact hit in word 15) to the rise of `stb`. The flag latch reads a falling line as a miss while it is still well above half supply, so the boundary that calibration finds lies ahead of the replica's half-supply crossing.

![Strobe margin over corners and mismatch samples](margin.png)

## Energy

Energy per random search at tt, the mean of sixteen random searches of the full array with every row extracted (array bench). Each block group of `cam_core` is fed from its own supply pin, and `cam_ctrl` from its own source. `cam_ctrl` is the stock flow's routed netlist as the kit's SPICE cells of `sky130_fd_sc_hd` on transistors, with the extracted wire of each net, and its outputs drive the core's inputs. The energy of the macro is the sum of both.

| Group | Supply | Energy | Share |
|---|---|---|---|
| cells, energizers and match lines | vdd_array | 0.572 pJ | 11.5 % |
| energizer search lines and XOR outputs | vdd_esl | 0.611 pJ | 12.3 % |
| NOR search lines | vdd_nsl | 1.601 pJ | 32.3 % |
| bit and word lines | vdd_write | 0.001 pJ | 0.0 % |
| control: dis, pre_b, nsl_en, delay_start, active | vdd_ctrl | 1.371 pJ | 27.6 % |
| delay line, bias and strobe driver | vdd_timing | 0.744 pJ | 15.0 % |
| flag latches | vdd_flag | 0.005 pJ | 0.1 % |
| `cam_core` | | 4.905 pJ | 98.9 % |
| `cam_ctrl` | logic supply | 0.055 pJ | 1.1 % |
| macro | | 4.960 pJ | |

![Energy per block group](energy.png)

After calibration `cam_ctrl` clocks no register in a search, so its share is the clock gate, the request latch and the AND gate that raises `req`. The user's buffer on `clk` drew 0.071 pJ a search, which the macro's figure does not count. The bar chart is drawn from the 94534a7 run and shows `cam_core`'s groups before the logic was counted and before the bit-line drivers stopped switching with the key.

The model splits the energy of a search into a fixed periphery part, a part for each energizer search-line bit that changes, and the match lines of the energized rows. Only rows whose first three bits match the key charge their match lines, about three of the seventeen lines in a random search, replica included. The model holds `cam_core` alone.

At tt the model puts 4.78 pJ on a random search (94534a7 run), against 4.90 pJ for `cam_core` from the array bench. Its match-line share, 18.5 % of the energy of all seventeen lines precharged, is the mean count of energized rows (3.14 of 17) for random data, so it does not change with the corner.

## Standby

With the clock stopped and the data held, `req` and `we` are low, the delay-line bias is off and every node is driven, so only leakage remains (standby bench, full array, rows extracted). The figures are `cam_core`'s. The standby bench runs `cam_ctrl` in d_cosim, so the leakage of its cells is not counted.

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

Every match line stays within 0.3 mV of ground over the clock stop at both corners.

## Area

| Part | Size | Area | Source |
|---|---|---|---|
| nor_cell | 3.4 by 5.23 um | 17.8 um2 | drawn |
| xor_cell | 5.4 by 5.23 um | 28.2 um2 | drawn |
| energizer | 3.0 by 5.23 um | 15.7 um2 | drawn |
| word_row, replica_row | 70.7 by 5.23 um | 369.8 um2 each | drawn |
| array of seventeen tiles at 4.63 um pitch | 70.7 by 79.3 um | 5607 um2 | computed from the drawn pitch |
| `cam_ctrl`, placed and routed | core 69.0 by 68.0 um | 1325 um2 of cells | stock flow |

The periphery (drivers, control, delay line and flag latches) is not drawn yet, so the macro's full area is not known.

## The drawn row

The word row is a tile 70.7 um wide. From the flag-latch side it holds the precharge pmos with the keeper and clamp, the energizer, the three XOR cells of bits 0 to 2 and the thirteen NOR cells of bits 3 to 15. Bit lines, search lines and the spines run on met2 over the pitch of 4.63 um, and alternate rows are mirrored so that neighbours share a rail. The three miss wires run on met3 over the XOR cells. The word row, the replica row, their three cells and `array_top` pass DRC with no error and LVS with a match (`signoff run signoff/word_row.toml`).

![The drawn word row](word_row.png)

## Model

`model/cam_model.sv` is a real-number SystemVerilog model of `cam_core` with the same ports. Every delay and energy is read from a parameter file (`+params=FILE`) that the model bench writes at each corner from three block decks on transistors (the timing blocks at every code, the extracted word row and replica row with their drivers and `ctrl`, and the flag latch strobed at offsets found by bisection). A missing or unreadable entry stops the simulation. The model's equations are:

- latency = t_nsl (req to `nsl_en`) + t_strobe(code) (`nsl_en` to `stb`) + t_flag (`stb` to a set flag),
- a row whose first three bits match, and the replica, read a miss where t_strobe(code) > t_cross + t_resolve, with t_cross the slowest single-miss crossing (or the replica's) at half supply after `nsl_en` and t_resolve the least strobe delay after that crossing at which the flag latch reads a miss,
- energy per search = fixed periphery + timing rail at the code + energizer search-line bits that change + match lines of the energized rows.

The bench calibrates the model through `cam_ctrl`, writes sixteen random words, runs ten thousand seeded random searches with a quarter of exact hits and checks every flag, and then runs one whole search on transistors (the lookup core, word 15 and the replica extracted) at the model's code.

| Corner | Code | Latency, transistors | Latency, model | Error | Energy, model | Delay steps | Strobe margin, transistors |
|---|---|---|---|---|---|---|---|
| tt | 7 | 2.522 ns | 2.528 ns | 0.24 % | 4.78 pJ | 137.2 to 149.8 ps | 346 ps |
| ss | 7 | 3.778 ns | 3.794 ns | 0.41 % | 3.77 pJ | 198.7 to 223.9 ps | 494 ps |
| ff | 8 | 2.023 ns | 2.027 ns | 0.21 % | 6.11 pJ | 105.7 to 114.7 ps | 360 ps |
| sf | 7 | 3.220 ns | 3.226 ns | 0.19 % | 3.70 pJ | 166.7 to 185.7 ps | 397 ps |
| fs | 7 | 3.211 ns | 3.225 ns | 0.43 % | 3.98 pJ | 182.2 to 197.1 ps | 423 ps |

The model calibrates one code above the lookup bench at ss, ff and fs, because its latch resolution is measured on word 15's match line and applied to the replica's, where the latch reads a miss earlier. That errs toward more margin. The transistor search of the model bench runs at the model's code, so its latency and margin differ from the lookup bench's at those corners.

![Model against transistors](model_latency.png)

## Misuse

The results below come from the logic bench, which runs `cam_ctrl` with the real-number model in Icarus on a committed parameter set (model).

| Misuse | Result |
|---|---|
| a request presented while `ready` is low (the first clock of a write) | not run |
| a search and a write presented in the same cycle | the write runs, the search is dropped |
| a `wsel` that is not one-hot (three bits set) | every selected word is written with `key`, the other words keep their data |
| a `key` that moves 1.0 ns after the search started | every flag of that search is unknown in the model, and the next search with a held key is right |
| `rst_n` asserted during a write | the word is unchanged when the reset comes before `we` rises, written when it comes after `we` falls, and unknown when it cuts the `we` pulse below the least write pulse, never a wrong known word |
| `rst_n` asserted during calibration or a search | every output of `cam_ctrl` is known from the first clock after reset on, and calibration runs again to the right code |

A request that arrives while a search is still running leaves every flag unknown in the model. `cam_ctrl` never launches one, because it launches at most one operation a clock, and even at code 15 a search ends 5.8 ns after its request at ss (model bench parameters).
