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

All 30 runs were of commit 1810326 and finished without a simulation error. Four rows were missed, three of them on headroom and one on power. A run with a missed row ends with exit status 1, and no run crashed or timed out.

| Row | Limit | Missed at | Figure |
|---|---|---|---|
| headroom | at least 4 UT | fullscale, fast_hot_low | 3.60 UT |
| headroom | at least 4 UT | fullscale, slow_bcs | 3.96 UT |
| cm60_headroom | at least 4 UT | fs_cm60, slow_cold | 3.35 UT |
| power | at most 2.5 uW | power, split_supply | 2.857 uW |

### Full scale

The full-scale bench converts eight frames, four sign pairs in each range. The least and greatest codes are taken over the eight codes signed by the product, and repeat is the greatest difference between two frames of the same product sign. Headroom is the least of the VDS of M4 and M6 and the VSD of M8 at the end of each window, in thermal voltages (4 UT is 94.2 mV at 0 C and 118.3 mV at 70 C). The common-mode decks are judged on the least code and on headroom only.

| Bench | Crossing | Least code (LSB) | Greatest code (LSB) | Repeat (LSB) | Swing (mV) | M8 VSD (mV) | M4, M6 VDS (mV) | Headroom (UT) | Rows |
|---|---|---|---|---|---|---|---|---|---|
| Limit | | at least 120 | at most 420 | | | | | at least 4 | |
| fullscale | slow_cold_high | 246 | 251 | 1 | 119.4 | 301.9 | 139.8 | 5.93 | met |
| fullscale | fast_hot_low | 205 | 208 | 1 | 98.9 | 179.8 | 106.6 | 3.60 | headroom missed |
| fullscale | split_supply | 206 | 210 | 2 | 99.8 | 179.8 | 149.8 | 5.06 | met |
| fullscale | fast_wcs | 172 | 176 | 1 | 83.6 | 200.0 | 152.1 | 5.14 | met |
| fullscale | slow_bcs | 294 | 299 | 2 | 142.0 | 276.5 | 93.3 | 3.96 | headroom missed |
| fs_cm40 | slow_cold | 243 | 251 | 1 | 119.1 | 302.0 | 101.0 | 4.29 | met |
| fs_cm40 | fast_hot | 206 | 210 | 2 | 99.8 | 179.8 | 154.2 | 5.21 | met |
| fs_cm60 | slow_cold | 245 | 251 | 1 | 119.3 | 301.9 | 79.1 | 3.35 | headroom missed |
| fs_cm60 | fast_hot | 206 | 210 | 2 | 99.8 | 179.8 | 132.4 | 4.47 | met |

The codes stay well inside their limits at every crossing, from 172 LSB at fast_wcs to 299 LSB at slow_bcs. Headroom is missed three times, and each time by M4 or M6, never by M8. We read the per-frame node voltages from the run logs. In every run the least VDS falls in a negative-product frame, where the top plate ends 0.17 to 0.28 V lower than in a positive one and the X drain node dxo follows it down by 19 to 29 mV.

At fast_hot_low the headroom is 3.60 UT, with 106.6 mV on M4. The X sources end at the same levels as at split_supply (0.469 to 0.502 V against 0.470 to 0.504 V), but dxo ends at 0.608 V against 0.654 V. The cascode gate is lifted by a share of avdd, which agrees with the X drains sitting about 45 mV lower at 1.08 V, and M4 loses about the same. split_supply has the same transistors, passives and dvdd with avdd at 1.32 V, and it meets the row with 149.8 mV.

At slow_bcs the headroom is 3.96 UT, with 93.3 mV on M4 against 94.2 mV needed at 0 C. The X sources end at 0.332 to 0.366 V, as at slow_cold_high, while dxo ends at 0.459 V against 0.507 V at the high supply, so M4 has about 47 mV less here as well. The two crossings also differ in their passives. The best-case capacitors also make the top plate swing 142 mV, the most of any crossing.

At slow_cold with the input common mode at 0.6 V the headroom is 3.35 UT, with 79.1 mV on M4 in the low range. The input plates carry the common mode onto the floating gates through C1, so the X sources rise with it, by about 35 mV in the low range and 9 mV in the high range between 0.4 and 0.6 V. The cascode gate does not follow the input common mode, so dxo stays at 0.463 V and M4's VDS falls by the same amount (114.3 mV at 0.4 V, 79.1 mV at 0.6 V in the low range). At fast_hot the same deck meets the row with 132.4 mV. The sign-off corner slow_cold at 0.5 V lies between the two common-mode decks and was not rerun here.

### Integrator leak

The leak bench forces the top plate 50 mV either side of bal with X at zero and Y at full scale, and multiplies the worse output resistance by the top-plate capacitance.

| Crossing | Output resistance, up (MOhm) | Output resistance, down (MOhm) | Time constant (us) | Limit (us) | Row |
|---|---|---|---|---|---|
| slow_cold_high | 105.8 | 108.2 | 2434 | at least 100 | met |
| fast_hot_low | 71.8 | 76.5 | 1361 | at least 100 | met |
| split_supply | 85.0 | 93.2 | 1610 | at least 100 | met |
| fast_wcs | 84.9 | 93.1 | 1944 | at least 100 | met |
| slow_bcs | 91.3 | 94.2 | 1728 | at least 100 | met |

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

The noise bench estimates the noise at X over the window from a .noise run of the cell at its window operating point, and adds the kT/C noise of the X gates at reset.

| Crossing | Window (uV) | kT/C (uV) | Gain | C1/CT | Gate capacitance (pF) | Total (uV rms) | Limit (uV) | Row |
|---|---|---|---|---|---|---|---|---|
| slow_cold_high | 146.3 | 167.1 | 0.963 | 0.202 | 6.61 | 222.1 | at most 400 | met |
| fast_hot_low | 286.6 | 207.7 | 0.516 | 0.200 | 5.47 | 354.0 | at most 400 | met |
| split_supply | 300.7 | 207.7 | 0.515 | 0.201 | 5.47 | 365.4 | at most 400 | met |
| fast_wcs | 287.9 | 187.3 | 0.522 | 0.202 | 6.61 | 343.4 | at most 400 | met |
| slow_bcs | 149.1 | 185.3 | 0.948 | 0.201 | 5.46 | 237.8 | at most 400 | met |

The highest figure, 365.4 uV at split_supply, leaves 35 uV below the limit.

### Zero input

The zero bench is the offset deck without mismatch, with both inputs at zero.

| Crossing | Code (LSB) | Limit (LSB) | Row |
|---|---|---|---|
| slow_cold_high | 2 | -5 to 5 | met |
| fast_hot_low | 1 | -5 to 5 | met |
| split_supply | 1 | -5 to 5 | met |
| fast_wcs | 2 | -5 to 5 | met |
| slow_bcs | 2 | -5 to 5 | met |

### Power

The power bench averages the supply currents over two frames at 31.25 kS/s with a full-scale product in the low range. Its total is the power from avdd and vref plus the tail bias counted at avdd. It was run at split_supply only.

| Crossing | avdd (uW) | vref (uW) | Bias (uW) | Total (uW) | Limit (uW) | Row |
|---|---|---|---|---|---|---|
| split_supply | 2.266 | -0.069 | 0.660 | 2.857 | at most 2.5 | missed |

The row is missed by 0.357 uW. avdd alone draws 1.717 uA, which is 2.27 uW at 1.32 V. The vref source takes in 0.138 uA, so its share is negative. The specification holds the analog power to 2.5 uW at the typical corner only, and bench/crossings.toml applies the same limit at split_supply, so this figure shows what the limit leaves at the high analog supply rather than a breach of the specification. vgc supplies a further 0.014 uW, which the bench prints but leaves out of the total.

## Runs

Each command was run once from the project's root on 2026-12-25, with three runs at a time on a machine that other jobs shared. The full-scale runs were started first. The first three runs started about a minute before 1810326 was committed, while its changes already stood uncommitted in the working tree on 489a885. Their decks, cell netlists and extracted core netlist are byte-identical to those of the later full-scale runs. Every later run started on 1810326 with ip/, bench/, signoff/ and layout/ unchanged from it. `make all` had nothing to rebuild before the runs.

| Bench | Crossing | Wall time (s) | Exit status |
|---|---|---|---|
| fullscale | slow_cold_high | 585 | 0 |
| fullscale | fast_hot_low | 524 | 1, headroom missed |
| fullscale | split_supply | 532 | 0 |
| fullscale | fast_wcs | 555 | 0 |
| fullscale | slow_bcs | 526 | 1, headroom missed |
| fs_cm40 | slow_cold | 522 | 0 |
| fs_cm40 | fast_hot | 543 | 0 |
| fs_cm60 | slow_cold | 503 | 1, cm60_headroom missed |
| fs_cm60 | fast_hot | 531 | 0 |
| leak | each of the five | 8 to 9 | 0 |
| reset | each of the five | 5 to 6 | 0 |
| noise | each of the five | 5 to 6 | 0 |
| zero | each of the five | 109 to 122 | 0 |
| power | split_supply | 175 | 1, power missed |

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
signoff sim -j 1 --out build/signoff/crossing_zero_slow_cold_high bench/crossings.toml zero --corner slow_cold_high
signoff sim -j 1 --out build/signoff/crossing_zero_fast_hot_low bench/crossings.toml zero --corner fast_hot_low
signoff sim -j 1 --out build/signoff/crossing_zero_split_supply bench/crossings.toml zero --corner split_supply
signoff sim -j 1 --out build/signoff/crossing_zero_fast_wcs bench/crossings.toml zero --corner fast_wcs
signoff sim -j 1 --out build/signoff/crossing_zero_slow_bcs bench/crossings.toml zero --corner slow_bcs
signoff sim -j 1 --out build/signoff/crossing_power_split_supply bench/crossings.toml power --corner split_supply
```

The mismatch offset run, the linearity, over-range and correlation benches, and the sign-off's own corners were not run at the crossings.
