# Crossing corners

The sign-off judges dahcorr at tt, slow_cold and fast_hot. The specification's ranges (supply 1.08 to 1.32 V, 0 to 70 C, input common mode 0.5 V ± 0.1 V) also allow crossings of these extremes. Slow and cold can meet the high supply, fast and hot can meet the low supply, avdd and dvdd can differ, fast transistors can meet worst-case passives and slow ones best-case passives, and the input common mode can sit at either end of its range. Each block's shortest bench was run once at these crossings. They are run outside CI with `signoff sim` on bench/crossings.toml, which holds the corners, the benches and the rows that judge them.

In every run below the Gilbert core (gilbert_core) is simulated from its extracted layout, with capacitance only. bench/crossings.toml now also lists the drawn CDAC array with its layout, so a crossing run of the present work simulates its extraction too. The switches, tail, CDAC, preamplifier and latch are simulated from their schematics, and in the channel benches the control logic runs from its SystemVerilog source under d_cosim. Every figure below is therefore from the extracted core inside an otherwise schematic channel, simulated in ngspice with the kit's corner models.

## Corners

Every crossing has vref at 0.5 V, vgc at 0.55 V and a tail bias of 500 nA.

| Crossing | Process | avdd (V) | dvdd (V) | Temperature (C) | Passives (res, cap, hbt) | Input common mode (V) | Benches |
|---|---|---|---|---|---|---|---|
| slow_cold_high | ss | 1.32 | 1.32 | 0 | wcs | 0.5 | leak, reset, noise, zero, fullscale |
| fast_hot_low | ff | 1.08 | 1.08 | 70 | bcs | 0.5, and 0.6 | leak, reset, noise, zero, fullscale; fs_cm60 |
| split_supply | ff | 1.32 | 1.08 | 70 | bcs | 0.5 | leak, reset, noise, zero, fullscale, power |
| fast_wcs | ff | 1.32 | 1.32 | 70 | wcs | 0.5 | leak, reset, noise, zero, fullscale |
| slow_bcs | ss | 1.08 | 1.08 | 0 | bcs | 0.5 | leak, reset, noise, zero, fullscale |
| slow_cold | ss | 1.08 | 1.08 | 0 | wcs | 0.4 and 0.6 | fs_cm40, fs_cm60 |
| fast_hot | ff | 1.32 | 1.32 | 70 | bcs | 0.4 and 0.6 | fs_cm40, fs_cm60 |

The fs_cm40 and fs_cm60 decks are the full-scale bench with the input common mode set to 0.4 and 0.6 V.

## Results

The 31 runs were of commit a1de244, whose design is that of the whole sign-off run of commit ab805cc. They were not run again after the chop mode, the 48/4 um X pairs (commit a7b3d0c), the settling frame without trials (commit c04a57b) and the drawn CDAC array with its resized switches (commit 098015a), and the chop mode's benches (chop and chop_offset) were not run at any crossing. 29 gave their figures with every row met, one missed a row, and one stopped without figures. The power row at split_supply is missed, as on every earlier commit. The full-scale run at slow_bcs stopped in ngspice with "timestep too small" at 157.5 us and gave no figure; a copy of a1de244 with 20 fF added on each of the latch's regenerating nodes (the change of commit 9393480) ran to its end, and so did the present design with them (see Full scale below). The headroom, settling, leak, reset, zero-input and noise rows are met at every crossing that gave a figure. A run with a missed row or a missing figure ends with exit status 1.

| Row | Limit | Crossing | Figure | Result |
|---|---|---|---|---|
| power | at most 2.5 uW | power, split_supply | 2.980 uW | missed |

The earlier runs missed the headroom row at three crossings on commit 1810326, which the mirror, CDAC and lift of b64ec82 mended (doc/failures.md, "Headroom at the crossings"). On b64ec82 the least headroom was 4.34 UT at fast_hot_low, and with the lift taken as a share of avdd the same full-scale deck at 0.6 V of common mode left about 3.75 UT on M6 there. The lift now comes from vref, and that case is a run of its own (fs_cm60 at fast_hot_low).

### Full scale

The full-scale bench converts eight frames, four sign pairs in each range. The least and greatest codes are taken over the eight codes signed by the product, and repeat is the greatest difference between two frames of the same product sign. Headroom is the least of the VDS of M4 and M6 and the VSD of M8 at the end of each window, in thermal voltages (4 UT is 94.2 mV at 0 C and 118.3 mV at 70 C). The settling figures are the top plate's and the preamplifier's errors at the strobes (the own rows settle_top and settle_preamp). The common-mode decks are judged on the least code and on headroom only.

| Bench | Crossing | Least code (LSB) | Greatest code (LSB) | Repeat (LSB) | Swing (mV) | M8 VSD (mV) | M4, M6 VDS (mV) | Headroom (UT) | Settling, top and preamp (LSB) | Rows |
|---|---|---|---|---|---|---|---|---|---|---|
| Limit | | at least 120 | at most 420 | | | | | at least 4 | at most 0.5 each | |
| fullscale | slow_cold_high | 293 | 298 | 1 | 141.5 | 250.4 | 146.8 | 6.24 | 0.006, 0.010 | met |
| fullscale | fast_hot_low | 244 | 246 | 2 | 117.5 | 127.8 | 144.0 | 4.32 | 0.017, 0.016 | met |
| fullscale | split_supply | 245 | 247 | 1 | 118.1 | 127.7 | 157.5 | 4.32 | 0.021, 0.025 | met |
| fullscale | fast_wcs | 205 | 208 | 1 | 98.8 | 148.0 | 159.6 | 5.01 | 0.004, 0.152 | met |
| fullscale | slow_bcs, latch of 9393480 | 356 | 363 | 2 | 171.7 | 220.1 | 101.7 | 4.32 | 0.040, 0.059 | met |
| fs_cm40 | slow_cold | 290 | 298 | 1 | 141.2 | 251.8 | 136.0 | 5.78 | 0.066, 0.121 | met |
| fs_cm40 | fast_hot | 245 | 247 | 1 | 118.1 | 127.7 | 161.9 | 4.32 | 0.023, 0.027 | met |
| fs_cm60 | slow_cold | 292 | 299 | 1 | 141.7 | 251.3 | 113.8 | 4.83 | 0.067, 0.121 | met |
| fs_cm60 | fast_hot | 245 | 247 | 1 | 118.1 | 127.7 | 140.1 | 4.32 | 0.023, 0.027 | met |
| fs_cm60 | fast_hot_low | 245 | 246 | 1 | 117.5 | 127.8 | 126.6 | 4.28 | 0.016, 0.015 | met |

The codes stay inside their limits at every crossing that ran, from 205 LSB at fast_wcs to 299 LSB with fs_cm60 at slow_cold. With the smaller CDAC unit the top plate swings up to 142 mV, and M8 sets the headroom at every fast and hot crossing, with 127.7 mV against the 118.3 mV needed. M4 and M6 set it with fs_cm60 at fast_hot_low, where the input common mode lifts the X sources and the fixed lift keeps the X drains where they are at 1.32 V, and they keep 126.6 mV there (4.28 UT). With fs_cm60 at slow_cold they keep 113.8 mV against 94.2 mV.

The run at slow_bcs on commit a1de244 stopped 7 ns into a latch decision of the fourth frame (k = 56), with the top plate and hold 0.7 mV apart, and ran through with the print step, and so ngspice's largest step, at 9 or 11 ns in place of 10 ns (copies of the project with that one line changed, not committed). At 9 ns the codes were 350 to 355 LSB, the top plate swung 167.9 mV, M8 kept 223.1 mV and M4 and M6 123.7 mV (5.25 UT), and the settling errors were 0.034 and 0.053 LSB. The stop came from ngspice at the onset of the latch's regeneration, which it crossed in one step of about 1 ns, and it could not recover from the NaN that a failed Newton iteration left in the kit's transistors (doc/failures.md). Each regenerating node now has a 20 fF cap_cmim to avss (commit 9393480). A copy of a1de244 with only these capacitors added converted all eight frames at 10 ns, with codes of 349 to 356 LSB, a swing of 168.3 mV, M8 at 222.7 mV, M4 and M6 at 123.8 mV (5.26 UT) and settling errors of 0.040 and 0.059 LSB.

The row of the table above is the same command on commit dd5b9a3 with the capacitors (the channel with the schematic CDAC; 8 frames of 49 to 51 s): codes 356 to 363 LSB, above the sign-off's slow_cold because the best-case capacitors make the top plate smaller, a swing of 171.7 mV, M8 at 220.1 mV and M4 and M6 at 101.7 mV (4.32 UT), and settling errors of 0.040 and 0.059 LSB. The same command on dd5b9a3 without the capacitors also ran through, with the same codes, so that run alone does not show the mend; the copy of a1de244 and the comparator deck of doc/failures.md do, and that deck still stopped about once in 2,800 decisions with the capacitors, against once in 320 without. The full-scale bench of the sign-off at slow_cold with the capacitors gave the codes, headroom and settling of the run before the change (301 to 308 LSB, 4.67 UT, 0.065 and 0.127 LSB). With a largest step of 2 ns the a1de244 deck stopped at 8.25 us instead, on a clock edge in the settling frame's window, where no latch decision takes place, with ngspice naming the dvdd source; that stop was not studied further. The other crossings were not run again with the change, and no crossing has been run with the drawn CDAC array.

### Integrator leak

The leak bench forces the top plate 50 mV either side of bal with X at zero and Y at full scale, and multiplies the worse output resistance by the top-plate capacitance.

| Crossing | Output resistance, up (MOhm) | Output resistance, down (MOhm) | Top-plate capacitance (pF) | Time constant (us) | Limit (us) | Row |
|---|---|---|---|---|---|---|
| slow_cold_high | 58.0 | 59.0 | 19.31 | 1120 | at least 100 | met |
| fast_hot_low | 37.6 | 41.6 | 15.95 | 600 | at least 100 | met |
| split_supply | 43.6 | 50.0 | 15.94 | 695 | at least 100 | met |
| fast_wcs | 43.6 | 49.9 | 19.37 | 844 | at least 100 | met |
| slow_bcs | 48.5 | 50.1 | 16.03 | 778 | at least 100 | met |

### Gate reset

The reset bench starts the floating gates away from vgc and reads their distance from vgc at the end of four clocks of reset.

| Crossing | Start (mV) | End (mV) | Limit (mV) | Row |
|---|---|---|---|---|
| slow_cold_high | 172.3 | 0 | at most 1 | met |
| fast_hot_low | 175.8 | 0 | at most 1 | met |
| split_supply | 153.2 | 0 | at most 1 | met |
| fast_wcs | 159.7 | 0 | at most 1 | met |
| slow_bcs | 190.8 | 0.091 | at most 1 | met |

### Noise

The noise bench runs a transient from reset into the window, holds the floating gates and the cascode gate at the levels found there, and runs the small-signal analyses of the cell, the CDAC and the comparator. It prints the specification's figure (the cell over the window and the X gates' reset kT/C) and the noise of the whole conversion except quantization, both at X and both estimates (doc/datasheet.md, Noise).

| Crossing | Window (uV) | Gate kT/C (uV) | Window noise (uV) | Preamp (uV) | Hold (uV) | Latch (uV) | Release (uV) | Conversion (uV) | X to top plate (V/V) | Rows |
|---|---|---|---|---|---|---|---|---|---|---|
| Limit | | | at most 400 | | | | | at most 400 | | |
| slow_cold_high | 137.0 | 167.1 | 216.0 | 85.9 | 28.5 | 22.3 | 13.6 | 235.7 | 1.026 | met |
| fast_hot_low | 236.5 | 207.7 | 314.8 | 190.3 | 43.7 | 79.2 | 20.7 | 379.3 | 0.829 | met |
| split_supply | 251.6 | 207.7 | 326.3 | 188.4 | 43.5 | 82.6 | 20.6 | 388.7 | 0.832 | met |
| fast_wcs | 237.4 | 187.3 | 302.4 | 198.4 | 46.8 | 81.3 | 22.3 | 374.3 | 0.699 | met |
| slow_bcs | 139.0 | 185.3 | 231.6 | 91.7 | 26.7 | 26.3 | 12.6 | 252.2 | 1.218 | met |

Every held level was within 0.001 mV of the transient's. The highest conversion figure is 388.7 uV at split_supply, the same as at fast_hot, because the cell, the comparator and their operating points see only avdd there.

### Zero input

The zero bench is the offset deck without mismatch, with both inputs at zero.

| Crossing | Code (LSB) | Limit (LSB) | Row |
|---|---|---|---|
| slow_cold_high | 2 | -5 to 5 | met |
| fast_hot_low | 0 | -5 to 5 | met |
| split_supply | 1 | -5 to 5 | met |
| fast_wcs | 2 | -5 to 5 | met |
| slow_bcs | 2 | -5 to 5 | met |

### Power

The power bench averages over two frames at 31.25 kS/s, with a full-scale product in the low range, the power that each host source delivers: avdd, vref, vgc and the tail bias counted at avdd. A source that sinks on average counts as zero. It was run at split_supply only.

| Crossing | avdd (uW) | vref (uW) | vgc (uW) | Bias (uW) | Total (uW) | Limit (uW) | Row |
|---|---|---|---|---|---|---|---|
| split_supply | 2.305 | 0 | 0.014 | 0.660 | 2.980 | at most 2.5 | missed |

The power row is missed at split_supply, with 2.980 uW against 2.5 uW. The specification holds the analog power to 2.5 uW at the typical corner only, where it is 2.179 uW. bench/crossings.toml applies the same limit at split_supply, where avdd is at 1.32 V with fast transistors at 70 C, so this miss is against the crossing configuration's own row and not against the specification. avdd alone draws 1.746 uA, and vref sinks 0.176 uA on average, which counts as zero.

## Runs

Each command was run once from the project's root on 2026-12-25, four at a time, while the whole sign-off run of commit ab805cc shared the machine. The full-scale runs were started first, then the common-mode, power and zero-input runs, and the short leak, reset and noise runs last. Every run started on a1de244 with ip/, bench/, signoff/, layout/ and tools/ unchanged from it. The runner's log of the first eight runs was lost, so the wall times of the full-scale and common-mode runs below are the transient's own clock, which the bench writes, and the others are the runner's.

| Bench | Crossing | Wall time (s) | Exit status |
|---|---|---|---|
| fullscale | slow_cold_high | 569 | 0 |
| fullscale | fast_hot_low | 557 | 0 |
| fullscale | split_supply | 574 | 0 |
| fullscale | fast_wcs | 561 | 0 |
| fullscale | slow_bcs | 316 | 1, ngspice stopped |
| fs_cm40 | slow_cold | 574 | 0 |
| fs_cm40 | fast_hot | 613 | 0 |
| fs_cm60 | slow_cold | 595 | 0 |
| fs_cm60 | fast_hot | 634 | 0 |
| fs_cm60 | fast_hot_low | 591 | 0 |
| power | split_supply | 201 | 1, power missed |
| zero | slow_cold_high | 135 | 0 |
| zero | fast_hot_low | 151 | 0 |
| zero | split_supply | 159 | 0 |
| zero | fast_wcs | 142 | 0 |
| zero | slow_bcs | 136 | 0 |
| leak | slow_cold_high | 10 | 0 |
| leak | fast_hot_low | 11 | 0 |
| leak | split_supply | 13 | 0 |
| leak | fast_wcs | 11 | 0 |
| leak | slow_bcs | 10 | 0 |
| reset | slow_cold_high | 7 | 0 |
| reset | fast_hot_low | 5 | 0 |
| reset | split_supply | 7 | 0 |
| reset | fast_wcs | 6 | 0 |
| reset | slow_bcs | 6 | 0 |
| noise | slow_cold_high | 10 | 0 |
| noise | fast_hot_low | 10 | 0 |
| noise | split_supply | 9 | 0 |
| noise | fast_wcs | 12 | 0 |
| noise | slow_bcs | 11 | 0 |

The commands, each with `--out build/signoff/crossing_BENCH_CROSSING`:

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
signoff sim -j 1 --out build/signoff/crossing_fs_cm60_fast_hot_low bench/crossings.toml fs_cm60 --corner fast_hot_low
signoff sim -j 1 --out build/signoff/crossing_power_split_supply bench/crossings.toml power --corner split_supply
signoff sim -j 1 --out build/signoff/crossing_zero_CROSSING bench/crossings.toml zero --corner CROSSING
signoff sim -j 1 --out build/signoff/crossing_leak_CROSSING bench/crossings.toml leak --corner CROSSING
signoff sim -j 1 --out build/signoff/crossing_reset_CROSSING bench/crossings.toml reset --corner CROSSING
signoff sim -j 1 --out build/signoff/crossing_noise_CROSSING bench/crossings.toml noise --corner CROSSING
```

The last four lines were each run at the five crossings slow_cold_high, fast_hot_low, split_supply, fast_wcs and slow_bcs. The mismatch offset run, the linearity, over-range and correlation benches, and the sign-off's own corners were not run at the crossings.
