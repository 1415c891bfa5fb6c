# dahcorr

dahcorr is a four-quadrant correlating converter for the sensor port of a low-power microcontroller, on IHP SG13G2. A subthreshold floating-gate Gilbert cell multiplies a sensor signal X by an excitation reference Y. The product current is integrated for 20 us directly on the top plate of a 10-bit capacitive DAC, and a SAR converts the stored charge into a signed code. A conversion takes one frame of 64 clocks at 2 MHz, so a code arrives every 32 us, and the analog blocks drew 2.25 uW at typical in the run of the table below.

```
 xp,xn ─[C1a|C1b range sw]────────┐                         ┌──────────── cdac ───────────┐
 yp,yn ─[C1a|C1b range sw, swap]──┤ gilbert                 │ 512..1 Cu + term, bottom     │
 vgc   ─[reset sw, C2]────────────┤ 3 FG pairs, cascodes,   ├─ out ─► top plate ◄─ d[9:0]  │
 vref  ─[input plates, lift]──────┤ vcas lift, PMOS mirror  │ top ← vref, then ← bal       │
                                  │ steer: out ↔ bal        │                              │
                                  └──────┬─────────── bal ──┴──────────────┬──────────────┘
 ibias ─► tail (cascoded 1:1) ───────────┘                top, hold(bal) ─► preamp ─► latch
 clk,en,range,chop ─► ctrl (SystemVerilog SAR, frame timing, chop pairing) ─► switches, code, valid
```

Each input reaches its floating gate only through a capacitor divider, so C1/CT scales the tanh argument down and widens the linear range. Switching part of C1 gives both inputs two ranges, ±150 mV and ±600 mV differential peak. The X pairs' drains are cascoded, so the cell's output resistance holds the integrator's leak to a time constant of about 1 ms, fifty windows. The cascode gate vcas is a switched-capacitor bias that draws no current: it is reset to vgc with the floating gates and lifted by 0.22 V when the Y shift is applied, as its plate swings from avss to vref, which sets the X drains a fixed step above the X sources at every supply. The cell's output is steered to the top plate for exactly 40 clocks and to the balance node bal otherwise. The comparator is a StrongARM latch behind a preamplifier that is powered only during the ten trials and compares the top plate with a 4 pF hold sampled from bal when the top plate is released. The latch's tail is a clocked switch under a long current-limiting device, so its pair integrates at low overdrive on 24 fF drain capacitors for a few ns, which keeps its noise small.

## Results

The figures below are from `.ci/run` on a clean clone of commit 9393480 on 2026-12-26, with an empty HOME, which ran `signoff run` on `signoff/dahcorr.toml`, `signoff/gilbert_core.toml` and `signoff/cdac_array.toml` and ended SIGNOFF PASS for all three. The stretch noise row, missed at fast_hot, gates nothing, and the four planted faults of the channel (gate reset, model and two of the logic) and the three of the drawn blocks were each caught. In every channel bench the Gilbert core (`gilbert_core`) and the CDAC's capacitor array (`cdac_array`) are simulated from their extracted layouts, capacitance only, and every other block from its schematic, in ngspice with the kit's models. signoff's own table calls these figures schematic because the other blocks are. The offset rows use the kit's mismatch models with fixed seeds. The model rows compare the real-number model, with parameters from block benches at each corner, with three frames of the same transistors (bench `model`); the model's own row takes its figure from bench `model_blocks`, which runs the same block benches and model without the frames and prints the same model figures, so that its planted fault reruns only those, and the logic rows come from Icarus on the RTL and from the routed netlist of the OpenROAD flow. The datasheet (doc/datasheet.md) has the same figures with every noise term, the model's parameters and the main curves.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Full-scale product, least signed code of 8 (LSB) | at least 120 | 279 | 294 | 244 | met |
| Full-scale product, greatest signed code of 8 (LSB) | at most 420 | 281 | 302 | 246 | met |
| Nonlinearity, low range (% of full scale) | at most 3 | 2.04 | 2.41 | 1.90 | met |
| Noise at X, cell over the window and X gate reset, estimate (uV rms) | at most 400 | 241 | 207 | 314 | met |
| Noise at X, stretch (uV rms) | at most 300 | 241 | 207 | 314 | missed at fast_hot (stretch) |
| Offset, 30 mismatch samples, mean and 3 sigma (LSB) | ±60 | -23.7 to 28.7 | | | met |
| Analog power at 31.25 kS/s (uW) | at most 2.5 | 2.252 | | | met |
| Model full-scale code against the transistors (%) | at most 5 | 1.07 | 2.32 | 0.41 | met |
| High-range nonlinearity from the model, stretch (%) | at most 3 | 2.05 | 2.48 | 1.60 | met |
| In-phase 50 kHz sines over the DC full scale | 0.42 to 0.58 | 0.527 | 0.533 | 0.522 | met |
| Quadrature 50 kHz sines over the DC full scale | at most 0.05 | 0.004 | | | met |
| Logic bench around the model, failed checks | 0 | 0 | | | met |
| Reset test, unknown outputs after one clock with en low | 0 | 0 | | | met |
| Control logic after detailed routing, violations | 0 | 0 | | | met |
| Worst setup slack, slow and fast Liberty, 5% derate (ns) | at least 0 | 49.10 | | | met |
| Worst hold slack, slow and fast Liberty, 5% derate (ns) | at least 0 | 0.098 | | | met |
| Control logic power, typical Liberty (uW, stretch) | reported | 10.42 | | | reported |
| Chopped code, X at the low-range peak, Y at zero (LSB, own row) | ±1 | 0 | 0 | 0 | met |
| Chopped codes at ++ and +-, least magnitude with the product's sign (LSB, own row) | at least 120 | 280 | 298 | 245 | met |
| Chopped codes at ++ and +-, greatest magnitude with the product's sign (LSB, own row) | at most 420 | 280 | 298 | 245 | met |
| Sum of the chopped codes at ++ and +- (LSB, own row) | ±2 | 0 | 0 | 0 | met |
| Over-range code beyond the in-range full scale (LSB, own row) | at least 0 | 190 | 178 | 185 | met |
| Full scale after an over-range frame against after an in-range one (LSB, own row) | at most 4 | 0 | 0 | 0 | met |
| Code with the inputs at zero, no mismatch (LSB, own row) | ±5 | 1 | 3 | 1 | met |
| Chopped code, X at zero, Y at the low-range peak, 8 mismatch samples, mean and 3 sigma (LSB, own row) | ±12 | -7.7 to 7.5 | | | met |
| Repeat of same-sign full-scale frames (LSB, own row) | at most 4 | 1 | 2 | 1 | met |
| Headroom of M4, M6 and M8 at the end of a full-scale window (UT, own row) | at least 4 | 5.07 | 4.70 | 4.37 | met |
| Top plate at each strobe from its settled level (LSB, own row) | at most 0.5 | 0.006 | 0.004 | 0.021 | met |
| Preamplifier at each small-signal strobe from its settled value, at its input (LSB, own row) | at most 0.5 | 0.007 | 0.037 | 0.031 | met |
| Floating gate from vgc after reset (mV, own row) | at most 1 | 0.00 | 0.51 | 0.00 | met |
| Integrator leak, time constant (us, own row) | at least 100 | 983 | 1068 | 772 | met |
| Noise of a whole conversion at X except quantization, estimate (uV rms, own row) | at most 400 | 271 | 227 | 379 | met |
| Least full-scale code of the model, low range (LSB, own row) | 120 to 420 | 277 | 294 | 246 | met |

The offset samples have a mean of 2.5 LSB and a sigma of 8.7 LSB. The full-scale bench also prints the top-plate swing at the end of the window (134, 143 and 118 mV at tt, slow_cold and fast_hot), the least VDS of M4 and M6 there (131, 111 and 145 mV), M8's least VSD (194, 251 and 129 mV) and the wall time of a frame (60 to 61 s on one thread, with eight runs sharing the machine). The noise bench measures C1/CT of the X gates as 0.206, 0.209 and 0.203 and their capacitance as 5.90, 6.40 and 5.40 pF, with xp and xn driven in antiphase, and the gain from X to the top plate over the window as 0.96, 1.04 and 0.83 V/V. The power is what each host source delivers, averaged over two frames: avdd 1.587 uW, vref 0.049 uW, vgc 0.016 uW and the 500 nA bias at avdd 0.600 uW. Before the array was drawn vref sank on average and counted as zero; the drawn array's bottom nets, which the switches charge from vref, now draw 49 nW from it.

### The channel on the drawn array

The extracted array raised the top plate's capacitance in the window from 17.7 to 18.2 pF at tt, as each unit carries about 0.44 fF of coupling to top outside its MIM, so the full-scale codes fell by about 2.5% and the top plate swings a little less. The table compares the rows that the drawn array could use up with the clean-clone CI run of commit c7dfc7b, whose channel had the schematic CDAC.

| Row, tt / slow_cold / fast_hot | Schematic CDAC (c7dfc7b) | Drawn array (9393480) | Limit |
|---|---|---|---|
| Full-scale code, least (LSB) | 286 / 301 / 251 | 279 / 294 / 244 | at least 120 |
| Full-scale code, greatest (LSB) | 288 / 308 / 253 | 281 / 302 / 246 | at most 420 |
| Headroom (UT) | 5.06 / 4.67 / 4.25 | 5.07 / 4.70 / 4.37 | at least 4 |
| Conversion noise (uV rms) | 270 / 226 / 375 | 271 / 227 / 379 | at most 400 |
| Top plate settling (LSB) | 0.007 / 0.066 / 0.023 | 0.006 / 0.004 / 0.021 | at most 0.5 |
| Preamplifier settling (LSB) | 0.009 / 0.127 / 0.023 | 0.007 / 0.037 / 0.031 | at most 0.5 |
| Analog power (uW, tt) | 2.181 | 2.252 | at most 2.5 |

At fast_hot the conversion noise leaves 21.4 uV below its 400 uV row, and the headroom 0.37 UT above its 4 UT row, where M8 keeps 129.1 mV against the 118.3 mV of 4 UT at 70 C. The bottom-plate switches were sized for the extracted bottom nets (`tools/gen_cdac.tcl`, doc/failures.md), which is why the top plate now settles further than before at slow_cold. The comparator is still simulated from its schematic, so its wiring is not in these figures.

`.ci/run` on the clean clone of commit 9393480 took 25 minutes (1518 s) on 8 cores, with the channel's spec checks at 1479 s and its fault checks at 29 s; the three configurations ran at once, and the array's checks took 17 s (bench rows), 20 s (DRC) and 7 s (faults) beside the channel's. The run shared the machine with one other ngspice job of up to two threads. Commit 9393480 adds 20 fF to each of the latch's regenerating nodes (doc/failures.md); before it, the clean clones of commits b55cfe5 and 868a887 (868a887 adds only documents) took 1456 and 1546 s with the same figures as each other, and the same as those above except the offset (-24.1 to 29.6 LSB), the power (2.241 uW), the chopped offset (-7.2 to 7.2 LSB) and the preamplifier's settling (0.036 and 0.030 LSB at slow_cold and fast_hot). The conversion noise moved by less than 0.1 uV. The frame bench at tt, run twice at the same time on the same machine, took 84 s with the schematic CDAC of commit dd5b9a3 (code 152) and 95 s with the extracted array of the work committed as 098015a (code 149), so a whole-channel frame is about 12% slower. The CI runs hold the same 171 whole-channel frames as before. The clean clone of commit 05d4627, with the schematic CDAC, took 22 minutes (1348 s; spec checks 1303 s, fault checks 30 s), and before the chop mode the clean clones of commits 9f367cf and 94ff5fe took 1077 and 1339 s.

### Drawn blocks

The drawn core is 89,445 um2 (doc/gilbert_core.png, drawn by doc/plot_layout.py from the GDS of the work committed as a7b3d0c, whose layout script is unchanged since). Its rows below are from `signoff run signoff/gilbert_core.toml` in the same CI run. The kit's KLayout DRC finds no error in it and netgen matches it to `ip/gilbert_core.spice`. Its own rows, on the extracted layout:

| Row of `signoff/gilbert_core.toml` | Limit | Figure |
|---|---|---|
| C1/CT of the X gates, plates in antiphase | 0.18 to 0.23 | 0.203 to 0.208 |
| Total capacitance on gxp less that on gxn (fF) | at most 5 | 2.27 |
| Greatest distance from N+ outside NWell to a substrate tie, LU.b (um) | at most 20 | 3.72 |
| Space beside wide Metal2 to Metal5 less 0.24 um (um) | at least 0 | 0.26 |
| Space beside lines over 10 um wide and long less 0.6 um (um) | at least 0 | 0.00 |
| Via4 to MIM (um) | at least 0.81 | 1.03 |

The core has no Metal1 wider than 0.3 um beside another and no TopMetal2 wider than 5 um, so those two margins print 1000, the script's mark for nothing to measure. The extracted coupling capacitance on each X floating gate sums to 158 fF on gxp and 156 fF on gxn (read from the core's extracted netlist in the same run), against the 50 fF planned, and stays on the pending list.

The CDAC's capacitor array is drawn by layout/cdac_array.tcl from the kit's cap_cmim generator (doc/cdac_array.png). Its 1,023 bit units of 3.3 um and the termination unit stand 32 by 32 on one centroid inside a ring of 132 dummy units with both plates on avss, in 39,604 um2. Bit 9 takes a checkerboard, every other bit takes point-symmetric pairs spread over the array, with its share of the units beside the dummies, and bit 0 and the termination take the two centre units. The bottom plates reach Metal3 tracks along the columns through a tab and a via stack in the gap between the two rows of a pair, and the tracks run to Metal2 buses below the array. A Metal4 mesh on avss covers the tracks wherever they cross a gap between plates, so that no track sees the top plate, and each bit's coupling to top grows with its units only. The top plate is strapped in TopMetal1 along the rows over the MIMs only and leaves on a TopMetal2 spine from a TopVia2 on each strap. The script stops if any bottom-net metal lies under a top strap without Metal5 between. Its rows, from `signoff run signoff/cdac_array.toml` in the same CI run, on the extracted layout at every corner (bench `weights`, each bottom pin driven alone with the current into the top pin at AC ground):

| Row of `signoff/cdac_array.toml` | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| DNL of greatest size at a major carry (LSB of the mean unit) | ±0.25 | -0.015 | -0.014 | -0.017 |
| Greatest INL over the 1,024 codes (LSB) | at most 0.25 | 0.017 | 0.016 | 0.019 |
| DNL at a major carry, 30 mismatch samples, mean and 3 sigma (LSB) | ±0.5 | -0.34 to 0.34 | | |
| N+ outside NWell (um2) | at most 0 | 0 | | |
| Space beside wide Metal2 to Metal5 less 0.24 um (um) | at least 0 | 0.36 | | |
| Via4 to MIM (um) | at least 0.81 | 0.915 | | |

The array has no diffusion, so LU.b has nothing to measure, and the row on N+ keeps it so. It has no wide Metal1, no line over 10 um wide and long and no wide TopMetal2, so those margins print 1000. The kit's KLayout DRC finds no error in it and netgen matches it to `ip/cdac_array.spice`. Its bench also prints each bit's capacitance to top outside its units (222.8 fF on bit 9, 0.435 fF a unit, and 0.427 to 0.473 fF a unit on the others), each bottom net's capacitance to everything but top (2,947 fF on bit 9, 2,023 fF on bit 8 and 1,824 fF on bit 7 down to 48 fF on bit 0) and the top plate's capacitance to avss outside the units, spine and its route over the ring included (207 fF). Its planted faults are the Metal4 shield left out, which the DNL row fails with its worst carry 0.54 to 0.65 LSB off at the three corners, and one unit of bit 9 on bit 8's track, which the sign-off's LVS fails because it counts the units of a capacitor array (doc/failures.md).

## Ports

| Port | Direction | Description |
|---|---|---|
| avdd, avss | supply | Analog supply, 1.08 to 1.32 V, 0 to 70 C |
| dvdd, dvss | supply | Control logic and its output buffers, same range as avdd |
| xp, xn | analog in | X, differential peak 150 mV (low range) or 600 mV (high range), common mode 0.5 V ± 0.1 V |
| yp, yn | analog in | Y, same ranges and common mode as X |
| ibias | analog in | Tail bias, 500 nA into the pin |
| vgc | analog in | Floating-gate reset voltage, 0.55 V |
| vref | analog in | DAC reference and input-plate reset level, 0.5 V |
| clk | digital in | 2 MHz, 50% duty |
| en | digital in | Enable. Low clears the control logic on the next clock edge, holds every switch in reset, turns the tail and preamplifier off and parks bal at avdd. It must be low for at least one clock after power-up. |
| range | digital in | 0 for ±150 mV, 1 for ±600 mV, sampled at clock 0 of a frame |
| chop | digital in | 0 for single frames, 1 for Y chopped across frame pairs, sampled at clock 0 of a frame |
| code[9:0] | digital out | Two's complement, positive when X·Y > 0, updated at clock 59 together with valid |
| valid | digital out | High for clock 59 of each enabled frame, except the first frame after en rises, which only settles the bias, and in chop mode except a frame that does not pair (see Chop mode) |

## Frame

Clock k counts 0 to 63, and every control change happens on a rising edge. The first frame after en rises, the settling frame, runs the reset and the window so that the tail, the mirror and bal settle, but no trials, and changes neither code nor valid.

| k | State |
|---|---|
| 0 to 3 | Reset: floating gates at vgc, input plates at vref, output, top plate and hold tied to bal, DAC at midscale. range and chop are sampled at k = 0, and the swap state takes its value for the frame. |
| 4 to 6 | Reset switches open (k = 4), Y gates shifted down by about 0.11 V and the cascode gate lifted (k = 5), input plates moved to the pins (k = 6), the Y plates to the opposite pins in a swapped frame |
| 7 | Top plate and hold released from bal |
| 8 to 47 | Window: the output is steered to the top plate |
| 48 | Output back to bal, break before make, preamplifier on, except in the settling frame |
| 49 to 58 | Ten trials, sign bit first; the DAC moves on the rising edge and the latch fires on the falling edge. The settling frame runs none and keeps the DAC at midscale. |
| 59 | Code and valid updated, except in the settling frame, preamplifier off |
| 60 | DAC to midscale, top plate and hold pulled to vref |
| 61 to 63 | Top plate and hold tied to bal again, so the mirror diodes bring them to the same level in every frame |

## Chop mode

With chop high the Y input plates go to the opposite pins in every second frame, so the cell sees -Y there, and the logic negates that frame's SAR result r. Each r then carries the sign of X·Y, while every offset that does not follow Y changes sign from frame to frame: the PMOS mirror's, the difference of the two X pairs', the comparator's and the injection of release and steering. The code of a chopped frame is the floor of the mean of this r and the previous one. chop is sampled with range at k = 0, and the swap state toggles there in every frame while chop is high and is low otherwise. It changes only while the plates sit at vref and the gates are in reset.

Two frames pair only when the previous one was converted in chop mode, or was the normal frame just before chop rose, with the opposite swap state, in the same sampled range, and was not the settling frame. valid is high in chop mode only for a frame that pairs, and code changes only with valid. A range change, en falling and chop falling start the pairing again. With chop raised after frame n:

| Frame | chop at k = 0 | swap | valid | code at k = 59 |
|---|---|---|---|---|
| n | 0 | 0 | 1 | r(n) |
| n+1 | 1 | 1 | 1 | floor((r(n) + r(n+1)) / 2) |
| n+2 | 1 | 0 | 1 | floor((r(n+1) + r(n+2)) / 2) |
| n+3, range changed | 1 | 1 | 0 | held |
| n+4 | 1 | 0 | 1 | floor((r(n+3) + r(n+4)) / 2) |
| n+5, chop fallen | 0 | 0 | 1 | r(n+5) |

With chop high from en rising, the settling frame is swapped, the next frame cannot pair with it, and the first code comes in the third frame. Every chopped code still comes every 32 us, but it is the mean of two windows 32 us apart, so it stands for the input about 16 us earlier than a single frame's code, and after a step of the input one code mixes the old and the new input. The mean of two frames halves the white noise power, and the mirror's flicker noise, which changes sign with the offset, is suppressed at low frequencies. What follows Y stays: the sum of the two X pairs' offsets times tanh(ay), the X gates' reset-injection mismatch and the X divider mismatch times the input common mode less vref.

The chopped offset was measured with X at zero and Y at the low-range peak, where the sum of the X pairs' offsets follows Y and stays (with both inputs at zero a chopped pair reads zero whatever the circuit does). Each of the 8 fixed-seed mismatch samples at tt converts a settling frame, a normal frame and a swapped frame, so the same samples give the single-frame code and the chopped code (bench `chop_offset`, clean-clone CI run of commit 9393480, extracted core and array):

| X at zero, Y at the low-range peak, 8 samples at tt | Codes (LSB) | Mean (LSB) | Sigma (LSB) | Mean ± 3 sigma (LSB) |
|---|---|---|---|---|
| Single frame | 9, 22, -1, -6, -17, 15, 11, -6 | 3.4 | 13.0 | -35.6 to 42.4 |
| Chopped pair | 1, 1, 3, -3, -4, -2, 1, 2 | -0.1 | 2.5 | -7.7 to 7.5 |

With the inputs at zero the 30 samples of the offset row read a single-frame mean of 2.5 LSB and a sigma of 8.7 LSB in the same run. The chopped codes are those of the earlier runs with the schematic CDAC but for one sample (-3 LSB where it was -2), and the single-frame codes are not (2, 5, -7, -8, -4, 10, -3 and -6 LSB, sigma 6.4 LSB, in the clean-clone CI run of commit c7dfc7b). The drawn array puts more devices into the netlist ahead of the switches, the preamplifier and the latch, so we take it that the fixed seeds' draws fall differently on those blocks, which a chopped pair cancels; this was not traced device by device. On transistors the chop bench forms its pairs as chop rises, with the normal frame just before it, and once with chop held high across a change of the inputs; the pairing in every other sequence (chop falling, chop changing every frame, en falling and a range change mid-pair, the extremes) is checked on the RTL by the logic bench. The chop benches were not run at the crossings of doc/crossings.md.

## Using it

The project needs the `signoff` command of this machine, ngspice with Verilator (`ngspice vlnggen`), Icarus Verilog, Tcl with tcllib, Magic, netgen and KLayout, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`. The datasheet's plots also need gnuplot, which `make plots` installs from Debian when it is missing. `signoff` is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list in `signoff/pending`.

To convert one frame at typical, with X at +75 mV and Y at +150 mV in the low range:

    make frame

It builds the control logic, runs a settling frame and one conversion of the whole channel on transistors, and prints the bench's figures on one line, ending with the signed code. On the work committed as 098015a it printed `code=149` (extracted core and array with the other blocks from schematics, tt) in 95 s with another ngspice run beside it, about half of the positive full-scale code of 281, as the halved X input should give. To run the tests, which build everything from source (the control logic, the CDAC netlists and the drawn blocks' layouts), run the known-answer tests of the measurement code and then `signoff run`, whole, on every configuration in `signoff/`, all three at once:

    make check

The check fails when a configuration ends in anything but SIGNOFF PASS or SIGNOFF OPEN. CI runs `.ci/run`, which installs what it needs and calls `make check`. `make layout` alone writes the drawn blocks' GDS to `build/layout/gilbert_core.gds` and `build/layout/cdac_array.gds`, `make dnl LABEL=...` gives the converter's DNL and INL from the model with the array's bit weights of a `cdac_array` sign-off run (`DNL_RUN`, by default `build/signoff/cdac_array`), and `make flow` takes the control logic through the OpenROAD flow into `build/flow` and prints its routing violations, slacks and power. The flow's `make lvs` fails as installed, so the logic has no LVS.

The model runs on its own in Icarus. model/model_tb.sv reads frames from a file, one a line as label, product sign, range, chop and the differential X and Y in volts, and writes each frame's code and valid:

    iverilog -g2012 -o build/model.vvp model/model_tb.sv model/dahcorr_model.sv rtl/dahcorr_ctrl.sv
    vvp -n build/model.vvp +stimulus=frames.txt +out=codes.txt

Its parameters default to the block benches' figures at tt in the whole run of commit ab805cc. The model bench passes the measured ones of each corner with `-Pmodel_tb.NAME=VALUE`, and the datasheet lists them. `make plots LABEL=...` remakes the datasheet's plots from a whole run in `build/signoff/dahcorr`.

## Layout of the project

| Path | Contents |
|---|---|
| `ip/` | One block a file: `gilbert_core` (the drawn devices and dividers), `gilbert_switch`, the level above them `gilbert`, `tail`, the drawn capacitor array `cdac_array`, `cdac_switch` and the level above them `cdac` (all three typed out by `tools/gen_cdac.tcl`), `preamp`, `latch`, the control wrapper `ctrl` and the channel `dahcorr` |
| `layout/` | The Magic scripts that draw the Gilbert core and the CDAC array from the kit's generators, and their shared drawing helpers |
| `rtl/` | Control logic in SystemVerilog and its d_cosim wrapper |
| `model/` | Real-number model of the channel and its frame harness |
| `flow/` | OpenROAD flow of the control logic: configuration, constraints and the script that reads its figures |
| `bench/` | ngspice decks, the noise, model, logic and layout-rule command benches, the Icarus benches, and the configuration of the crossing runs outside CI |
| `tcl/` | Measurement code of the post scripts and command benches, and the layout-rule measurements |
| `tools/` | The CDAC netlist generator, the datasheet's plot script and the model's DNL and INL script |
| `tests/` | Known-answer tests of the measurement code, their inputs and the planted faults |
| `signoff/` | Sign-off configurations of the channel (`dahcorr.toml`), the drawn core (`gilbert_core.toml`) and the drawn CDAC array (`cdac_array.toml`), the copy of the locked limits and the pending list |
| `doc/` | Datasheet and its plots, design review, design failures, crossing runs and the layout pictures with their script |

## Not met

Every row of the specification is built and met. The stretch noise row is missed at fast_hot (314 uV in the clean-clone CI run of commit 9393480), the extracted coupling capacitance on each X floating gate is 156 to 158 fF in the same run against the 50 fF planned, and the analog power at the split-supply crossing is 2.980 uW (crossing run of commit a1de244), above 2.5 uW, which the specification holds at typical only. The crossings were not run again after the chop mode, the 48/4 um X pairs and the drawn CDAC array. These stand on the pending list in `signoff/pending` with three findings about the kit's rule decks, and the crossing runs outside CI are in doc/crossings.md.
