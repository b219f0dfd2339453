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
   | flag_latch | energizer, precharge, keeper | xor_cell x3 | nor_cell x13 |  word_row x16
   | flag_latch | energizer, precharge, keeper | pass-gate loads | fixed miss in bit 15 |  replica_row
   +------------+----------------------------------------------------------+
         ^ stb                ^ dis, pre_b                 ^ nsl_en
   strobe_driver <- delay_line <- delay_bias            ctrl <- req, we
          ^ code[3:0]                                      ^
                         cam_ctrl (SystemVerilog): calibration, request timing
```

Word 0 sits next to the column drivers and word 15 is the far word, with the replica row above it. `cam_core` contains the sixteen word rows, the replica row and `cam_periphery` (control, delay line, drivers and flag latches).

## Results

Every figure below comes from ngspice on the schematic (hand-written SPICE with junction areas and estimated wire loads). No layout has been drawn yet, so no figure comes from an extracted layout, and the model does not exist yet. The figures at tt are from `signoff sim signoff/towline_cam.toml lookup --corner tt` (and `array`, `standby`). The corner columns are from the whole `signoff run signoff/towline_cam.toml`, whose report is `build/signoff/towline_cam/report.json`.

| Row | Limit | tt | Bench |
|---|---|---|---|
| search_typical, wrong flags | 0 | 0 | lookup, schematic |
| cells_kept, flipped cells | 0 | 0 | lookup, schematic |
| latency, request to valid flags | 6.0 ns | 2.54 ns | lookup, schematic |
| strobe_margin | 150 to 800 ps | 335 ps | lookup, schematic |
| margin at mid-scale code 8 | | 1097 ps | lookup, schematic |
| calibrated code | | 3 | lookup, schematic |
| array_typical, wrong flags | 0 | 0 | array, schematic |
| energy per random search | 5.0 pJ | 4.61 pJ | array, schematic |
| standby current, 27 C | 0.5 uA | 0.051 uA | standby, schematic |

Lookup bench at every corner, from `signoff run` (schematic):

| Corner | Supply, temperature | Wrong flags | Flipped cells | Latency | Strobe margin | Margin at code 8 | Code |
|---|---|---|---|---|---|---|---|
| tt | 1.80 V, 27 C | 0 | 0 | 2.54 ns | 335 ps | 1097 ps | 3 |
| ss | 1.62 V, 0 C | 0 | 0 | 3.86 ns | 514 ps | 1665 ps | 3 |
| ff | 1.98 V, 85 C | 0 | 0 | 1.93 ns | 222 ps | 796 ps | 3 |
| sf | 1.62 V, 0 C | 0 | 0 | 3.42 ns | 545 ps | 1648 ps | 3 |
| fs | 1.62 V, 85 C | 0 | 0 | 3.16 ns | 354 ps | 1332 ps | 3 |

The mismatch bench (ss, 1.62 V, 85 C, ten fixed-seed samples, each recalibrated) gave no wrong flag in any sample, with strobe margins from 401 to 539 ps, from the same `signoff run` on the schematic.

The latency row asks for the extracted word row. Until the word row is drawn, `signoff` judges it on the schematic.

The replica reads a miss from code 1 on at every corner, so calibration ends with R = 0 and sets code 3. The margin is then the three steps above code 0 less the lead of code 0 over the slowest single-miss crossing. The status of every row that is not met, and of every part not yet built, is in `signoff/pending`.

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
| ready | out | calibration done and the macro accepts a request |
| cal_fail | out | no code read the replica as a miss |

A search runs in one clock. `req` is high during the high phase of that clock, so `key` must be valid from its rising edge until the flags are valid. A write takes two clocks. `key` and `wsel` change at the first rising edge and are held through the second clock, `we` is high from the falling edge of the first clock to the falling edge of the second, and no operation is launched in the second clock (`ready` is low). The bit lines are released by `we_hold`, a copy of `we` delayed past the fall of the farthest word line.

## Building and testing

The project needs these tools, all present on the `chip` machine image: `signoff` (the project's sign-off command), ngspice 45 with its d_cosim code model and the `ivlng` library, Icarus Verilog, the sky130A kit under `$PDK_ROOT`, and Python 3 with numpy. `pytest` is installed from `requirements.txt` by `make test`.

```
make lookup     # builds the logic and runs the lookup bench at tt (the main job)
make test       # installs the Python packages, runs the pytest tests and signoff run on each configuration
```

`signoff` is the sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

A whole `signoff run` took 43 minutes on 8 cores in a clean clone with the stock ngspice build, so the bench decks select the KLU solver and the configuration sets `patience = 4` on the bench time-outs.

`make array`, `make standby` and `make mismatch` run the other benches at tt, and `make blocks` runs the delay-line block bench (all codes, with the bias and strobe driver). The stimulus files `benches/*_stimulus.sp` are generated by `benches/program.py` (`make stimulus`) and committed.

## Repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block |
| rtl | `cam_ctrl` and its d_cosim wrapper |
| benches | ngspice decks, the programs of the benches and the post scripts that measure the waveforms |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design review and design notes |
| tests | pytest tests of the measurement code |
