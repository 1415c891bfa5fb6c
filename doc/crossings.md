# Crossing corners

The sign-off judges dahcorr at tt, slow_cold and fast_hot. The specification's ranges (supply 1.08 to 1.32 V, 0 to 70 C, input common mode 0.5 V ± 0.1 V) also allow crossings of these extremes. Slow and cold can meet the high supply, fast and hot can meet the low supply, avdd and dvdd can differ, fast transistors can meet worst-case passives and slow ones best-case passives, and the input common mode can sit at either end of its range. Each block's shortest bench was run once at these crossings. They are run outside CI with `signoff sim` on bench/crossings.toml, which holds the corners, the benches and the rows that judge them.

In every run the Gilbert core (gilbert_core) is simulated from its extracted layout, with capacitance only. The switches, tail, CDAC, preamplifier and latch are simulated from their schematics, and in the channel benches the control logic runs from its SystemVerilog source under d_cosim. Every figure below is therefore from the extracted core inside an otherwise schematic channel, simulated in ngspice with the kit's corner models.

## Corners

Every crossing has vref at 0.5 V, vgc at 0.55 V and a tail bias of 500 nA.

| Crossing | Process | avdd (V) | dvdd (V) | Temperature (C) | Passives (res, cap, hbt) | Input common mode (V) | Benches |
|---|---|---|---|---|---|---|---|
| slow_cold_high | ss | 1.32 | 1.32 | 0 | wcs | 0.5 | leak, reset, noise, zero, fullscale |
| fast_hot_low | ff | 1.08 | 1.08 | 70 | bcs | 0.5 | leak, reset, noise, zero, fullscale |
| split_supply | ff | 1.32 | 1.08 | 70 | bcs | 0.5 | leak, reset, noise, zero, fullscale, power |
| fast_wcs | ff | 1.32 | 1.32 | 70 | wcs | 0.5 | leak, reset, noise, zero, fullscale |
| slow_bcs | ss | 1.08 | 1.08 | 0 | bcs | 0.5 | leak, reset, noise, zero, fullscale |
| slow_cold | ss | 1.08 | 1.08 | 0 | wcs | 0.4 and 0.6 | fs_cm40, fs_cm60 |
| fast_hot | ff | 1.32 | 1.32 | 70 | bcs | 0.4 and 0.6 | fs_cm40, fs_cm60 |

The fs_cm40 and fs_cm60 decks are the full-scale bench with the input common mode set to 0.4 and 0.6 V.

## Results

The 30 runs were of commit b64ec82. Of these, 28 gave their figures and two failed. The noise runs at slow_cold_high and fast_hot_low ended without a figure, because ngspice reached the operating point of the held cell only after its gmin stepping had failed, and the bench then stopped on the warning. The bench was changed to accept an operating point that one of ngspice's fallback searches reports found, and these two runs were repeated on commit 406be5f, where both gave their figures (see Noise below). The headroom row is met at every crossing. One row was missed, the power row at split_supply. A run with a missed row or a missing figure ends with exit status 1. No run crashed or timed out.

| Row | Limit | Crossing | Figure | Result |
|---|---|---|---|---|
| power | at most 2.5 uW | power, split_supply | 2.969 uW | missed |

The runs on commit 1810326 missed the headroom row at fast_hot_low (3.60 UT), at slow_bcs (3.96 UT) and with fs_cm60 at slow_cold (3.35 UT). The PMOS mirror, the CDAC unit and the cascode lift were changed for them in b64ec82. doc/failures.md ("Headroom at the crossings") has the details.

### Full scale

The full-scale bench converts eight frames, four sign pairs in each range. The least and greatest codes are taken over the eight codes signed by the product, and repeat is the greatest difference between two frames of the same product sign. Headroom is the least of the VDS of M4 and M6 and the VSD of M8 at the end of each window, in thermal voltages (4 UT is 94.2 mV at 0 C and 118.3 mV at 70 C). The common-mode decks are judged on the least code and on headroom only.

| Bench | Crossing | Least code (LSB) | Greatest code (LSB) | Repeat (LSB) | Swing (mV) | M8 VSD (mV) | M4, M6 VDS (mV) | Headroom (UT) | Rows |
|---|---|---|---|---|---|---|---|---|---|
| Limit | | at least 120 | at most 420 | | | | | at least 4 | |
| fullscale | slow_cold_high | 205 | 211 | 1 | 100.4 | 294.1 | 165.7 | 7.04 | met |
| fullscale | fast_hot_low | 172 | 175 | 1 | 83.4 | 163.8 | 128.3 | 4.34 | met |
| fullscale | split_supply | 172 | 176 | 1 | 83.8 | 163.8 | 175.4 | 5.54 | met |
| fullscale | fast_wcs | 143 | 148 | 1 | 70.2 | 180.7 | 177.9 | 6.02 | met |
| fullscale | slow_bcs | 246 | 251 | 1 | 119.4 | 272.9 | 115.9 | 4.92 | met |
| fs_cm40 | slow_cold | 204 | 210 | 1 | 100.1 | 294.7 | 123.2 | 5.23 | met |
| fs_cm40 | fast_hot | 172 | 176 | 1 | 83.8 | 163.8 | 179.8 | 5.54 | met |
| fs_cm60 | slow_cold | 205 | 211 | 1 | 100.4 | 294.4 | 101.1 | 4.30 | met |
| fs_cm60 | fast_hot | 173 | 176 | 1 | 83.8 | 163.8 | 158.0 | 5.34 | met |

The codes stay inside their limits at every crossing, from 143 LSB at fast_wcs to 251 LSB at slow_bcs. The least code, at fast_wcs, is 23 LSB above its limit. Every run meets the headroom row. M8 sets the headroom at split_supply and with fs_cm40 at fast_hot, and M4 or M6 sets it everywhere else. We read the per-frame node voltages from the run logs. In every run the least VDS of M4 and M6 falls in a negative-product frame, where the top plate ends 0.14 to 0.24 V lower than in a positive one and the X drain node dxo follows it down by 18 to 26 mV.

The smallest margins are at fast_hot_low and with fs_cm60 at slow_cold. At fast_hot_low the headroom is 4.34 UT, with 128.3 mV on M6 against 118.3 mV needed at 70 C. The X sources end at the same levels as at split_supply (0.469 to 0.503 V against 0.471 to 0.505 V), but dxo ends at 0.631 V against 0.680 V in the negative-product frames. The cascode gate is lifted by a share of avdd. At about 0.185 avdd the lift is 44 mV smaller at 1.08 V than at 1.32 V, which agrees with the X drains sitting about 49 mV lower. M4 and M6 lose about 47 mV.

At slow_bcs the headroom is 4.92 UT, with 115.9 mV on M6. The X sources end at 0.333 to 0.367 V, as at slow_cold_high, while dxo ends at 0.483 V against 0.534 V at the high supply, so M4 and M6 have about 50 mV less here as well. The two crossings also differ in their passives. The best-case capacitors make the top plate swing 119.4 mV, the most of any crossing.

With fs_cm60 at slow_cold the headroom is 4.30 UT, with 101.1 mV on M6 in the low range against 94.2 mV needed at 0 C. The input plates carry the common mode onto the floating gates through C1, so the X sources rise with it, by about 35 mV in the low range and 9 mV in the high range between 0.4 and 0.6 V. The cascode gate does not follow the input common mode, so dxo stays at 0.486 V in the negative-product frames and the VDS in the low range falls by the same amount (136.5 mV at 0.4 V, 101.1 mV at 0.6 V). At 0.4 V the least VDS is in the high range instead, at 123.2 mV. At fast_hot the fs_cm60 deck meets the row with 158.0 mV. The sign-off corner slow_cold at 0.5 V lies between the two common-mode decks and was not rerun here.

### Integrator leak

The leak bench forces the top plate 50 mV either side of bal with X at zero and Y at full scale, and multiplies the worse output resistance by the top-plate capacitance. On b64ec82 its forcing source returned the measured current into bal, which halved the conductance that it read (doc/failures.md). The five leak runs were repeated with the corrected bench on commit c97958c, and the table holds those figures. The runs on b64ec82 had read 1697 to 3135 us.

| Crossing | Output resistance, up (MOhm) | Output resistance, down (MOhm) | Top-plate capacitance (pF) | Time constant (us) | Limit (us) | Row |
|---|---|---|---|---|---|---|
| slow_cold_high | 57.3 | 58.2 | 27.39 | 1569 | at least 100 | met |
| fast_hot_low | 37.6 | 42.1 | 22.57 | 850 | at least 100 | met |
| split_supply | 43.3 | 49.5 | 22.56 | 977 | at least 100 | met |
| fast_wcs | 43.2 | 49.5 | 27.39 | 1185 | at least 100 | met |
| slow_bcs | 49.1 | 50.5 | 22.63 | 1111 | at least 100 | met |

### Gate reset

The reset bench starts the floating gates away from vgc and reads their distance from vgc at the end of four clocks of reset.

| Crossing | Start (mV) | End (mV) | Limit (mV) | Row |
|---|---|---|---|---|
| slow_cold_high | 172.3 | 0 | at most 1 | met |
| fast_hot_low | 175.8 | 0 | at most 1 | met |
| split_supply | 153.2 | 0 | at most 1 | met |
| fast_wcs | 159.7 | 0 | at most 1 | met |
| slow_bcs | 190.8 | 0.088 | at most 1 | met |

### Noise

The noise bench estimates the noise at X over the window from a .noise run of the cell at its window operating point, and adds the kT/C noise of the X gates at reset. It first runs a transient from reset into the window, then holds the gates and the cascode gate at the levels found there and runs the small-signal analyses. The bench stops with an error when an ngspice log reports an error or a failure, or an operating point search that no method completed.

| Crossing | Window (uV) | kT/C (uV) | Gain | C1/CT | Gate capacitance (pF) | Total (uV rms) | Limit (uV) | Row |
|---|---|---|---|---|---|---|---|---|
| slow_cold_high (406be5f) | 139.5 | 167.1 | 0.9655 | 0.2022 | 6.607 | 217.6 | at most 400 | met |
| fast_hot_low (406be5f) | 272.9 | 207.7 | 0.5283 | 0.2003 | 5.472 | 343.0 | at most 400 | met |
| split_supply | 291.7 | 207.7 | 0.5163 | 0.2004 | 5.470 | 358.1 | at most 400 | met |
| fast_wcs | 278.6 | 187.3 | 0.5236 | 0.2022 | 6.611 | 335.7 | at most 400 | met |
| slow_bcs | 142.2 | 185.3 | 0.9499 | 0.2005 | 5.465 | 233.6 | at most 400 | met |

At slow_cold_high and fast_hot_low the transient into the window finished, but the operating point of the held cell did not converge by gmin stepping. At slow_cold_high ngspice found it by source stepping after dynamic and true gmin stepping had failed. At fast_hot_low source stepping failed as well, and ngspice fell back on its transient operating point. The log of the small-signal deck (noise_small.log) therefore held "Warning: Dynamic gmin stepping failed", the bench stopped on that line, and both runs on b64ec82 ended with exit status 1 and no noise figure. On commit 406be5f the bench takes an operating point that a fallback search reports found, and fails only where no method completes one. Both crossings were run again there, in 8 and 11 s, and the rows above are from those runs. The highest figure over the five crossings is 358.1 uV at split_supply, 41.9 uV below the limit.

### Zero input

The zero bench is the offset deck without mismatch, with both inputs at zero.

| Crossing | Code (LSB) | Limit (LSB) | Row |
|---|---|---|---|
| slow_cold_high | 3 | -5 to 5 | met |
| fast_hot_low | 1 | -5 to 5 | met |
| split_supply | 2 | -5 to 5 | met |
| fast_wcs | 2 | -5 to 5 | met |
| slow_bcs | 2 | -5 to 5 | met |

### Power

The power bench averages the supply currents over two frames at 31.25 kS/s with a full-scale product in the low range. Its total is the power from avdd and vref plus the tail bias counted at avdd. It was run at split_supply only.

| Crossing | avdd (uW) | vref (uW) | Bias (uW) | Total (uW) | Limit (uW) | Row |
|---|---|---|---|---|---|---|
| split_supply | 2.397 | -0.088 | 0.660 | 2.969 | at most 2.5 | missed |

The power row is missed at split_supply, with 2.969 uW against 2.5 uW. The specification holds the analog power to 2.5 uW at the typical corner only. bench/crossings.toml applies the same limit at split_supply, where avdd is at 1.32 V with fast transistors at 70 C, so this miss is against the crossing configuration's own row and not against the specification. The log shows that avdd alone draws 1.816 uA, which is 2.397 uW at 1.32 V, and the tail bias adds 0.660 uW. The vref source takes in 0.176 uA, so its share is negative. vgc supplies a further 0.014 uW, which the bench prints but leaves out of the total.

## Runs

Each command was run once from the project's root on 2026-12-25, with three runs at a time on a machine that other jobs shared. The full-scale runs were started first, then the power and zero-input runs, and the short leak, reset and noise runs last. Every run started on b64ec82 with ip/, bench/, signoff/, layout/ and tools/ unchanged from it. `make all` had nothing to rebuild before the runs. The five leak runs were repeated with the same commands on commit c97958c, five at a time, after the leak bench was corrected, and each took under a minute and exited 0.

| Bench | Crossing | Wall time (s) | Exit status |
|---|---|---|---|
| fullscale | slow_cold_high | 573 | 0 |
| fullscale | fast_hot_low | 530 | 0 |
| fullscale | split_supply | 535 | 0 |
| fullscale | fast_wcs | 480 | 0 |
| fullscale | slow_bcs | 525 | 0 |
| fs_cm40 | slow_cold | 526 | 0 |
| fs_cm40 | fast_hot | 619 | 0 |
| fs_cm60 | slow_cold | 581 | 0 |
| fs_cm60 | fast_hot | 593 | 0 |
| power | split_supply | 179 | 1, power missed |
| zero | slow_cold_high | 118 | 0 |
| zero | fast_hot_low | 108 | 0 |
| zero | split_supply | 107 | 0 |
| zero | fast_wcs | 103 | 0 |
| zero | slow_bcs | 115 | 0 |
| leak | slow_cold_high | 9 | 0 |
| leak | fast_hot_low | 10 | 0 |
| leak | split_supply | 10 | 0 |
| leak | fast_wcs | 13 | 0 |
| leak | slow_bcs | 9 | 0 |
| reset | slow_cold_high | 7 | 0 |
| reset | fast_hot_low | 5 | 0 |
| reset | split_supply | 5 | 0 |
| reset | fast_wcs | 5 | 0 |
| reset | slow_bcs | 6 | 0 |
| noise | slow_cold_high | 8 | 1, failed with no figure (repeated on 406be5f: 8 s, 0) |
| noise | fast_hot_low | 12 | 1, failed with no figure (repeated on 406be5f: 11 s, 0) |
| noise | split_supply | 8 | 0 |
| noise | fast_wcs | 6 | 0 |
| noise | slow_bcs | 5 | 0 |

The commands, in the order they were started:

```
signoff sim -j 1 --out build/signoff/crossing_fullscale_slow_cold_high bench/crossings.toml fullscale --corner slow_cold_high
signoff sim -j 1 --out build/signoff/crossing_fullscale_fast_hot_low bench/crossings.toml fullscale --corner fast_hot_low
signoff sim -j 1 --out build/signoff/crossing_fullscale_split_supply bench/crossings.toml fullscale --corner split_supply
signoff sim -j 1 --out build/signoff/crossing_fullscale_fast_wcs bench/crossings.toml fullscale --corner fast_wcs
signoff sim -j 1 --out build/signoff/crossing_fullscale_slow_bcs bench/crossings.toml fullscale --corner slow_bcs
signoff sim -j 1 --out build/signoff/crossing_fs_cm40_slow_cold bench/crossings.toml fs_cm40 --corner slow_cold
signoff sim -j 1 --out build/signoff/crossing_fs_cm40_fast_hot bench/crossings.toml fs_cm40 --corner fast_hot
signoff sim -j 1 --out build/signoff/crossing_fs_cm60_slow_cold bench/crossings.toml fs_cm60 --corner slow_cold
signoff sim -j 1 --out build/signoff/crossing_fs_cm60_fast_hot bench/crossings.toml fs_cm60 --corner fast_hot
signoff sim -j 1 --out build/signoff/crossing_power_split_supply bench/crossings.toml power --corner split_supply
signoff sim -j 1 --out build/signoff/crossing_zero_slow_cold_high bench/crossings.toml zero --corner slow_cold_high
signoff sim -j 1 --out build/signoff/crossing_zero_fast_hot_low bench/crossings.toml zero --corner fast_hot_low
signoff sim -j 1 --out build/signoff/crossing_zero_split_supply bench/crossings.toml zero --corner split_supply
signoff sim -j 1 --out build/signoff/crossing_zero_fast_wcs bench/crossings.toml zero --corner fast_wcs
signoff sim -j 1 --out build/signoff/crossing_zero_slow_bcs bench/crossings.toml zero --corner slow_bcs
signoff sim -j 1 --out build/signoff/crossing_leak_slow_cold_high bench/crossings.toml leak --corner slow_cold_high
signoff sim -j 1 --out build/signoff/crossing_leak_fast_hot_low bench/crossings.toml leak --corner fast_hot_low
signoff sim -j 1 --out build/signoff/crossing_leak_split_supply bench/crossings.toml leak --corner split_supply
signoff sim -j 1 --out build/signoff/crossing_leak_fast_wcs bench/crossings.toml leak --corner fast_wcs
signoff sim -j 1 --out build/signoff/crossing_leak_slow_bcs bench/crossings.toml leak --corner slow_bcs
signoff sim -j 1 --out build/signoff/crossing_reset_slow_cold_high bench/crossings.toml reset --corner slow_cold_high
signoff sim -j 1 --out build/signoff/crossing_reset_fast_hot_low bench/crossings.toml reset --corner fast_hot_low
signoff sim -j 1 --out build/signoff/crossing_reset_split_supply bench/crossings.toml reset --corner split_supply
signoff sim -j 1 --out build/signoff/crossing_reset_fast_wcs bench/crossings.toml reset --corner fast_wcs
signoff sim -j 1 --out build/signoff/crossing_reset_slow_bcs bench/crossings.toml reset --corner slow_bcs
signoff sim -j 1 --out build/signoff/crossing_noise_slow_cold_high bench/crossings.toml noise --corner slow_cold_high
signoff sim -j 1 --out build/signoff/crossing_noise_fast_hot_low bench/crossings.toml noise --corner fast_hot_low
signoff sim -j 1 --out build/signoff/crossing_noise_split_supply bench/crossings.toml noise --corner split_supply
signoff sim -j 1 --out build/signoff/crossing_noise_fast_wcs bench/crossings.toml noise --corner fast_wcs
signoff sim -j 1 --out build/signoff/crossing_noise_slow_bcs bench/crossings.toml noise --corner slow_bcs
```

The mismatch offset run, the linearity, over-range and correlation benches, and the sign-off's own corners were not run at the crossings.
