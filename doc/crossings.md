# Crossings of the ranges

The five locked corners pair slow process with low supply and fast process with high supply. The runs below cover the other crossings that the supply range (1.62 to 1.98 V) and the temperature range (0 to 85 C) allow, once each and outside CI, with `make crossings`. Every figure comes from ngspice on the schematic of the circuit as it stood before the word row and the replica row were drawn (replica bit-15 data devices 0.48 um, precharge pmos 1.26 um, NOR data devices 0.42 um, precharge timer stages 0.45 um). These runs have not been repeated with the drawn rows. The macro uses no resistor or capacitor of the kit, only its 1.8 V nfet and pfet with estimated wire capacitance, so there is no crossing of passives against transistors to run.

## Lookup bench

From `signoff sim --out build/crossings/CASE signoff/towline_cam.toml lookup --corner CORNER --at ...`, each with its own calibration:

| Crossing | Wrong flags | Flipped cells | R | Code | Replica lag | Strobe margin | Margin at code 8 | Latency |
|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 85 C | 0 | 0 | 4 | 7 | 224 ps | 581 ps | 800 ps | 3.74 ns |
| ff, 1.62 V, 85 C | 0 | 0 | 3 | 6 | 150 ps | 327 ps | 658 ps | 2.47 ns |
| ff, 1.98 V, 0 C | 0 | 0 | 4 | 7 | 78 ps | 255 ps | 350 ps | 1.75 ns |

Every row of the lookup bench (`search_typical`, `match_flags`, `cells_kept`, `latency`, `strobe_margin`, `replica_lag`, `replica_code`) is met at the three crossings, with nine calibration searches, no idle fault and no request presented while `ready` was low. The margin at code 8 at ss, 85 C lies 0.2 ps under the 800 ps ceiling of the strobe margin, which applies to the calibrated code only. The replica lag is smallest at ff and 0 C (78 ps), against 136 ps at the ff corner.

## Standby bench

From `signoff sim --out build/crossings/standby_ff_1v62 signoff/towline_cam.toml standby --corner ff --at vdd=1.62` (ff, 1.62 V, 85 C):

| Supply | Current |
|---|---|
| vdd_array | 0.259 uA |
| vdd_esl | 0.138 uA |
| vdd_nsl | 0.027 uA |
| vdd_write | 0.028 uA |
| vdd_ctrl | 0.271 uA |
| vdd_timing | 0.103 uA |
| vdd_flag | 0.045 uA |
| total | 0.870 uA |

The stretch row at the fast corner and 85 C (2 uA) is met. The bench also prints the `standby` row as missed (0.5 uA), but that limit is the specification's figure at 27 C, so it does not apply at this crossing. Every match line stayed within 0.1 mV of ground over the clock stop.

## Delay-line block bench

From `signoff sim -j 2 --out build/crossings/delay_line benches/blocks.toml delay_line --corner ss,ff --at temp=0,85 --at vdd=1.62,1.98`. The bench runs every code three times with the bias and the strobe driver. Code 0 is the delay from the start to the strobe, and the step is the mean over the fifteen codes.

| Corner, supply, temperature | Code 0 | Step | Shortest step | Longest step | Strobe width | Repeat error | Bias error |
|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 0 C | 303 ps | 226.5 ps | 220.1 ps | 228.0 ps | 498 ps | 17.6 ps | 0.73 % |
| ss, 1.62 V, 85 C | 313 ps | 224.2 ps | 214.9 ps | 225.9 ps | 486 ps | 14.1 ps | 1.26 % |
| ss, 1.98 V, 0 C | 206 ps | 138.5 ps | 134.4 ps | 139.4 ps | 339 ps | 6.3 ps | 0.77 % |
| ss, 1.98 V, 85 C | 222 ps | 148.7 ps | 143.3 ps | 149.9 ps | 355 ps | 6.6 ps | 0.82 % |
| ff, 1.62 V, 0 C | 213 ps | 162.5 ps | 158.9 ps | 163.6 ps | 311 ps | 15.5 ps | 0.84 % |
| ff, 1.62 V, 85 C | 223 ps | 164.4 ps | 158.6 ps | 165.7 ps | 311 ps | 14.9 ps | 0.78 % |
| ff, 1.98 V, 0 C | 154 ps | 102.1 ps | 99.1 ps | 103.0 ps | 226 ps | 8.3 ps | 0.57 % |
| ff, 1.98 V, 85 C | 166 ps | 111.2 ps | 106.8 ps | 112.3 ps | 238 ps | 9.0 ps | 0.61 % |

The repeat error is the largest difference between a code's delay after the second or third start and after the first, and the bias error the difference between the bias at the first start and its settled value. At every crossing each step is positive, every stage is back at its rail before each start, and `done` rises 63 to 190 ps after the strobe has fallen.

The plan holds the step to at least 100 ps at ff and at most 230 ps at ss, so that two to three steps give a strobe margin inside 150 to 800 ps. Both hold at the locked corners (106.8 ps at ff, 228.0 ps at ss). At ff, 1.98 V and 0 C the shortest step, from code 7 to code 8 where the tap mux changes half, is 99.1 ps, 0.9 ps under the floor, while the lookup bench at the same crossing gives a strobe margin of 255 ps. The longest step at ss, 1.62 V, 0 C is 2.30 times this shortest one, the whole width of the plan's window, so no change of the bias current alone can meet both ends. The step follows the supply more steeply than the match line does (1.48 to 1.64 times longer from 1.98 to 1.62 V, against 1.34 to 1.53 times for the slowest single-miss crossing counted from the request, in the drift decks), and a bias with less gain from the supply would narrow it. This case stays in `signoff/pending`.

The delay line has since lost its mirrored bias: its starved devices are long nmos whose gates go to vdd while it runs. The two crossings that bound the step were run again on that circuit with the same command, one crossing each (`--corner ss --at vdd=1.62 --at temp=0` and `--corner ff --at vdd=1.98 --at temp=0`):

| Corner, supply, temperature | Code 0 | Step | Shortest step | Longest step | Strobe width |
|---|---|---|---|---|---|
| ss, 1.62 V, 0 C | 412 ps | 215.6 ps | 209.5 ps | 222.0 ps | 375 ps |
| ff, 1.98 V, 0 C | 199 ps | 98.2 ps | 93.8 ps | 101.7 ps | 162 ps |

The shortest step at ff, 1.98 V, 0 C is the first, from code 0 to code 1. The other crossings of this table and the lookup and standby crossings above were not rerun.
