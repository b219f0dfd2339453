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

Word 0 sits next to the column drivers and word 15 is the far word, with the replica row above it. `cam_core` contains the sixteen word rows, the replica row and `cam_periphery` (control, delay line, drivers and flag latches).

## Operation

Every phase of a search is timed from the rising edge of `req` by `ctrl`. A discharge pulse `dis` empties every match line and resets the flag latches while the energizer search lines settle to the new key. A five-stage timer then holds `pre_b` low, so that each row whose energizer bits match charges its match line through `en`. When `pre_b` rises, `nsl_en` drives one line of each NOR search-line pair high, and a missing bit discharges its match line. The strobe `stb` sets each flag latch whose match line is still high.

The delay line starts two stages before the end of the precharge timer (`delay_start`), so that code 0 strobes several steps before the replica crosses half supply, and the code that calibration finds lies inside the line. A latch `armed`, set by the discharge pulse and cleared by `done` or `rst`, gates the start, enables the delay-line bias, and drives `active`. Between searches `active` is low, and the clamp of every row holds its match line at ground.

The replica row copies word 15's slowest case, a bit-15 miss straight after an exact hit. Its stack nodes are charged to vdd - Vt during precharge, as a hit leaves them, and its bit-15 data devices are 0.48 um long, so it crosses half supply 86 to 230 ps after the slowest real single miss at the five corners (lookup bench, schematic). Calibration finds R, the largest code at which the replica still reads a match, by a successive-approximation search with two agreeing replica searches a step, and sets `code` to R + 3.

## Results

Every figure below comes from ngspice on the schematic (hand-written SPICE with junction areas and estimated wire loads). No layout has been drawn yet, so no figure comes from an extracted layout, and the model does not exist yet. The lookup figures come from `signoff sim signoff/towline_cam.toml lookup --corner CORNER`, one run a corner, the others from the bench and corner named in each table. The whole `signoff run` of each configuration gives the same figures in `build/signoff/towline_cam/report.json`.

| Row | Limit | tt | Bench |
|---|---|---|---|
| search_typical, wrong flags | 0 | 0 | lookup, schematic |
| cells_kept, flipped cells | 0 | 0 | lookup, schematic |
| latency, request to valid flags | 6.0 ns | 2.49 ns | lookup, schematic |
| strobe_margin | 150 to 800 ps | 400 ps | lookup, schematic |
| replica_lag (project row) | at least 30 ps | 105 ps | lookup, schematic |
| replica_code, R (project row) | 1 to 12 | 4 | lookup, schematic |
| array_typical, wrong flags and flipped cells | 0 | 0 | array, schematic |
| energy per random search | 5.0 pJ | 4.69 pJ | array, schematic |
| standby current, 27 C | 0.5 uA | 0.025 uA | standby, schematic |
| standby current, ff, 85 C (stretch) | 2.0 uA | 1.52 uA | standby, schematic |

Lookup bench at every corner (schematic):

| Corner | Supply, temperature | Wrong flags | Flipped cells | R | Code | Replica lag | Strobe margin | Margin at code 8 | Latency |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.80 V, 27 C | 0 | 0 | 4 | 7 | 105 ps | 400 ps | 540 ps | 2.49 ns |
| ss | 1.62 V, 0 C | 0 | 0 | 3 | 6 | 133 ps | 381 ps | 824 ps | 3.54 ns |
| ff | 1.98 V, 85 C | 0 | 0 | 4 | 7 | 136 ps | 272 ps | 385 ps | 1.87 ns |
| sf | 1.62 V, 0 C | 0 | 0 | 3 | 6 | 86 ps | 415 ps | 824 ps | 3.14 ns |
| fs | 1.62 V, 85 C | 0 | 0 | 4 | 7 | 230 ps | 482 ps | 666 ps | 3.14 ns |

The mismatch bench (ss, 1.62 V, 85 C, ten fixed-seed samples, each recalibrated) gave no wrong flag and no flipped cell in any sample, with R of 3 or 4, replica lags from 100 to 331 ps, strobe margins from 342 to 586 ps and latencies from 3.54 to 3.79 ns, from `signoff sim signoff/towline_cam.toml mismatch` (schematic). The slowest single-miss crossing alone spreads by a sigma of 57 ps over the samples. The mean replica lag over the samples, 188 ps, is 2.8 times its sigma of 66 ps.

The latency row asks for the extracted word row. Until the word row is drawn, `signoff` judges it on the schematic. `req` to `nsl_en` takes 2.21 ns at ss (lookup bench, schematic).

The flag latch reads a falling match line as a miss while the line is still well above half supply, because the line keeps falling while the latch resolves. The boundary that calibration finds therefore lies ahead of the replica's half-supply crossing, and the strobe margin, which the specification measures from the half-supply crossing, lies between two and three steps plus the lag, less that lead.

### Energy by block group

Each block group has its own supply pin on `cam_core`, and the full-array bench feeds each from its own source. Energy per random search at tt, from `signoff sim signoff/towline_cam.toml array --corner tt` (schematic):

| Group | Supply | Energy | Share |
|---|---|---|---|
| cells, energizers and match lines | vdd_array | 0.36 pJ | 7.6 % |
| energizer search lines and XOR outputs | vdd_esl | 0.32 pJ | 6.8 % |
| NOR search lines | vdd_nsl | 1.07 pJ | 22.7 % |
| bit and word lines | vdd_write | 0.05 pJ | 1.1 % |
| ctrl: dis, pre_b, nsl_en, delay_start, active | vdd_ctrl | 1.32 pJ | 28.2 % |
| delay line, bias and strobe driver | vdd_timing | 1.47 pJ | 31.4 % |
| flag latches | vdd_flag | 0.10 pJ | 2.1 % |
| total | | 4.69 pJ | |

The plan's target of 3.8 pJ is not reached. The delay-line reset, the largest waste of the first cut, was cut from 0.51 to 0.28 pJ, and the bias now runs only while a search is in flight, but the earlier delay-line start, the `active` line and the longer idle pull-ups added to the `ctrl` group. The delay line and `ctrl` together take 2.8 pJ against 1.5 pJ in the plan. The most expensive search of the sixteen took 4.99 pJ.

### Standby by block group

Clock stopped, data held, from `signoff sim signoff/towline_cam.toml standby --corner tt,ff` (schematic). Every match line stays within 0.2 mV of ground over the clock stop at both corners.

| Supply | tt, 1.80 V, 27 C | ff, 1.98 V, 85 C |
|---|---|---|
| vdd_array | 0.0097 uA | 0.492 uA |
| vdd_esl | 0.0011 uA | 0.190 uA |
| vdd_nsl | 0.0002 uA | 0.045 uA |
| vdd_write | 0.0025 uA | 0.042 uA |
| vdd_ctrl | 0.0037 uA | 0.514 uA |
| vdd_timing | 0.0061 uA | 0.169 uA |
| vdd_flag | 0.0016 uA | 0.067 uA |
| total | 0.025 uA | 1.52 uA |

### Drift

The code is set once, by the calibration after reset. Two decks calibrate at one end of the supply range, move the supply of the core and the logic to the other end over 32 ns, and then search with the code found: single misses in bit 15 straight after exact hits, and exact hits straight after searches that miss in all three energizer bits. From `signoff sim signoff/towline_cam.toml drift_down drift_up --corner CORNER` (schematic), with the `drift_down` and `drift_up` rows (no wrong flag, margin at least 150 ps) judged at ff in CI:

| Corner | 1.98 to 1.62 V: code, margin | 1.62 to 1.98 V: code, margin |
|---|---|---|
| tt | 7, 541 ps | 6, 175 ps |
| ss | 7, 606 ps | 6, 181 ps |
| ff | 7, 493 ps | 6, 159 ps |
| sf | 7, 616 ps | 6, 191 ps |
| fs | 7, 480 ps | 7, 280 ps |

No search gave a wrong flag. The delay bias follows the supply, but the step lengthens more steeply than the match line discharges as the supply falls: from 1.98 to 1.62 V the slowest single-miss crossing, counted from the request, comes 1.34 to 1.53 times later, and the step 1.48 to 1.64 times longer (delay-line block bench at ss and ff, 0 and 85 C, from `make crossings`). A fall in supply after calibration therefore adds about one step of margin, and a rise takes about one away. At ff the margin after a rise, 159 ps, is the calibrated margin at 1.98 V (272 ps) less one step. A pulse on `rst_n` recalibrates at the new supply, but no corner needed it to meet the rows.

Temperature drift is run by `make drift-temperature`, outside CI. The bench calibrates at one end of the temperature range, and a second run searches at the other end with that code forced (schematic, at the corner's supply):

| Corner | Calibrated at 0 C: code, margin | Searched at 85 C: margin (own code) | Calibrated at 85 C: code, margin | Searched at 0 C: margin (own code) |
|---|---|---|---|---|
| ss, 1.62 V | 6, 376 ps | 343 ps (7) | 7, 580 ps | 606 ps (6) |
| ff, 1.98 V | 7, 255 ps | 275 ps (7) | 7, 275 ps | 255 ps (7) |

No search gave a wrong flag. At ss the slowest single-miss crossing moves by 22 ps from 0 to 85 C, while the calibrated code moves by one, so the code calibrated hot keeps 606 ps cold and the code calibrated cold keeps 343 ps hot. At ff both ends calibrate to the same code.

The corners' crossings of the supply and temperature ranges are in `doc/crossings.md`.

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

The project needs these tools, all present on the `chip` machine image: `signoff` (the project's sign-off command), ngspice 45 with its d_cosim code model and the `ivlng` library, Icarus Verilog, the sky130A kit under `$PDK_ROOT`, and Python 3 with numpy. `pytest` is installed from `requirements.txt` by `make test`.

```
make lookup     # builds the logic and runs the lookup bench at tt (the main job)
make test       # installs the Python packages, runs the pytest tests and signoff run on each configuration
```

`signoff` is the sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

The bench decks select the KLU solver, which ran the first 60 ns of the lookup bench in about half the CPU time of the default solver in the stock ngspice build, and the configuration sets `patience = 4` on the bench time-outs.

`make array`, `make standby` and `make mismatch` run the other benches at tt, and `make blocks` runs the delay-line block bench (all codes, with the bias and strobe driver). `make drift` runs the two supply-drift decks, `make drift-temperature TEMPERATURE_CORNER=ss` the temperature drift (four runs, about 20 minutes, summary in `build/drift_temperature/summary.log`), and `make crossings` the benches at the crossings of the ranges (results in `doc/crossings.md`). These last two run outside CI. The stimulus files `benches/*_stimulus.sp` are generated by `benches/program.py` (`make stimulus`) and committed.

`make test` also runs the Icarus test of the `ready` handshake (`tests/test_ready.py`), which presents searches and writes only while `ready` is high, with three seeds, and checks that every presented request runs and none presented while `ready` is low does.

## Repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block |
| rtl | `cam_ctrl` and its d_cosim wrapper |
| benches | ngspice decks, the programs of the benches and the post scripts that measure the waveforms |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design review and design notes |
| tests | pytest tests of the measurement code |
