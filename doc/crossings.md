# Crossings of the ranges

The five locked corners pair slow process with low supply and fast process with high supply. The runs below cover the other crossings that the supply range (1.62 to 1.98 V) and the temperature range (0 to 85 C) allow, once each and outside CI, with `make crossings`, which runs `make crossings-macro` and `make crossings-delay-line`. The lookup and standby runs simulate the word row and the replica row from their extracted netlists (replica with static neighbours and 0.40 um bit-15 data devices), with the rest of the macro as schematics with the wire loads written from `array_top`. The delay-line runs are schematic. The macro uses no resistor or capacitor of the kit, only its 1.8 V nfet and pfet, so there is no crossing of passives against transistors to run.

## Lookup bench

From `signoff sim --out build/crossings/macro/CASE signoff/towline_cam.toml lookup --corner CORNER --at ...`, each with its own calibration:

| Crossing | Wrong flags | Flipped cells | R | Code | Replica lag | Lag at 0.8 vdd | Strobe margin | Margin at code 8 | Latency | Boundary wrong flags | Boundary margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 85 C | 0 | 0 | 4 | 7 | 372 ps | 145 ps | 549 ps | 754 ps | 3.98 ns | 0 | 82 ps |
| ff, 1.62 V, 85 C | 0 | 0 | 4 | 7 | 234 ps | 94 ps | 375 ps | 526 ps | 2.70 ns | 0 | 65 ps |
| ff, 1.98 V, 0 C | 0 | 0 | 4 | 7 | 127 ps | 44 ps | 234 ps | 329 ps | 1.82 ns | 0 | 35 ps |

Every row of the lookup bench (`search_typical`, `match_flags`, `cells_kept`, `latency`, `strobe_margin`, `replica_lag`, `replica_code`, `boundary_flags`) is met at the three crossings, with nine calibration searches, no idle fault and no request presented while `ready` was low. The smallest lag and boundary margin are at ff and 0 C, where the steps are shortest.

## Standby bench

From `signoff sim --out build/crossings/macro/standby_ff_1v62 signoff/towline_cam.toml standby --corner ff --at vdd=1.62` (ff, 1.62 V, 85 C):

| Supply | Current |
|---|---|
| vdd_array | 0.353 uA |
| vdd_esl | 0.138 uA |
| vdd_nsl | 0.032 uA |
| vdd_write | 0.028 uA |
| vdd_ctrl | 0.233 uA |
| vdd_timing | 0.094 uA |
| vdd_flag | 0.044 uA |
| total | 0.922 uA |

The stretch row at the fast corner and 85 C (2 uA) is met. The bench also prints the `standby` row as missed (0.5 uA), but that limit is the specification's figure at 27 C, so it does not apply at this crossing. Every match line stayed within 0.2 mV of ground over the clock stop.

## Delay-line block bench

From `make crossings-delay-line` (`signoff sim -j 2 --out build/crossings/delay_line benches/blocks.toml delay_line --corner ss,ff --at temp=0,85 --at vdd=1.62,1.98`) on the present delay line, whose starved devices are long nmos with their gates at vdd while it runs and whose stage footer is clamped to vss between searches. The bench runs every code three times, each path through its own `ctrl`, and the step is the mean over the fifteen codes. The first run of the target shared the machine with six lookup and mismatch simulations, and the kernel killed five of its eight runs for memory (a run holds 4.4 to 8 GB). The three that finished are below, with ff, 1.98 V, 0 C and ss, 1.62 V, 85 C run again one at a time with the same command narrowed to that crossing. The other three crossings (ss at 1.98 V and 85 C, ff at 1.62 V and 0 C, ff at 1.62 V and 85 C) have not been run on this delay line.

| Corner, supply, temperature | Code 0 | Step | Code 0 to 1 | Shortest step | Longest step | Strobe width | Repeat error | Bias error |
|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 0 C | 412 ps | 215.5 ps | 208.9 ps | 208.9 ps | 222.0 ps | 375 ps | 21.0 ps | 0.58 % |
| ss, 1.62 V, 85 C | 410 ps | 226.6 ps | 220.1 ps | 220.1 ps | 232.7 ps | 390 ps | 17.7 ps | 0.65 % |
| ss, 1.98 V, 0 C | 270 ps | 142.5 ps | 137.3 ps | 137.3 ps | 147.1 ps | 264 ps | 10.4 ps | 1.02 % |
| ff, 1.98 V, 0 C | 199 ps | 98.1 ps | 93.2 ps | 93.2 ps | 101.6 ps | 162 ps | 9.2 ps | 1.68 % |
| ff, 1.98 V, 85 C | 213 ps | 110.3 ps | 104.2 ps | 104.2 ps | 113.9 ps | 178 ps | 10.6 ps | 1.66 % |

The repeat error is the largest difference between a code's delay after the second or third start and after the first, and the bias error the difference between the bias at the first start and its settled value. At every crossing run each step is positive, every stage is back at its rail before each start (`idle_ok`), and `done` rises 34 to 178 ps after the strobe has fallen.

The plan holds the step to at least 100 ps at ff and at most 230 ps at ss. Both hold at the locked corners (104.2 ps at ff, 1.98 V, 85 C here, and 105.7 ps in the model bench, which measures the second of two searches at each code). At ff, 1.98 V and 0 C the step from code 0 to code 1 is 93.2 ps and the mean step 98.1 ps, under the floor, while the lookup bench at the same crossing gives a strobe margin of 234 ps and no wrong flag, boundary ones included. At ss, 1.62 V, 85 C the longest step is 232.7 ps, over the 230 ps ceiling, while the lookup bench at that crossing gives a strobe margin of 549 ps and no wrong flag. That step is 2.50 times the shortest one at ff, 1.98 V, 0 C, wider than the plan's window, because the starved devices keep the supply gain of an nmos with its gate at vdd. This case stays in `signoff/pending`.
