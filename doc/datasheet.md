# dahcorr datasheet

dahcorr is a four-quadrant correlating converter for the sensor port of a low-power microcontroller, on IHP SG13G2. It multiplies a differential sensor signal X by a differential excitation reference Y in a subthreshold floating-gate Gilbert cell, integrates the product current for 20 us on the top plate of a 10-bit capacitive DAC, and converts the stored charge by successive approximation into a signed code. One conversion takes a frame of 64 clocks at 2 MHz, so a code arrives every 32 us (31.25 kS/s), on about 2.2 uW of analog power at typical.

There is no amplifier in a feedback loop and no self-biased block. Every bias comes from the host's 500 nA tail bias, its gate reset voltage vgc and its 0.5 V reference, so no stability or start-up figure applies.

## Block diagram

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
| Block | Function |
|---|---|
| Gilbert cell | The Y pair drives two cross-coupled X pairs, each floating gate fed through a capacitor divider (C1/CT 0.20 on X and 0.28 on Y in the low range, a quarter of that in the high range). NMOS cascodes on the X drains, their gate lifted 0.22 V from vref in each frame, PMOS mirror load, steering of the output between the top plate and bal, break before make. The matching-critical core is drawn. |
| Tail | 1:1 self-cascoded NMOS mirror of ibias, with an enable |
| CDAC | Ten binary groups of a 3.3 um cap_cmim unit (about 17 fF with its wiring) and a termination unit, drawn on one centroid inside a dummy ring, bottom plates switched between vref and avss by switches sized for the drawn bottom nets |
| Preamplifier | NMOS pair on rhigh loads, gain 4 to 8, 87 fF on each output, powered only during the trials, against a 4 pF hold sampled from bal |
| Latch | StrongARM latch with a current-limited clocked tail, 24 fF on each drain and 20 fF on each regenerating node, and an SR output latch, fired by the trial strobe |
| Y swap | A second switch on each Y input plate to the opposite pin, selected by swap in chop mode, driven from avdd like the others |
| Control | Frame counter, phase decode, SAR register, chop pairing, code and valid (rtl/dahcorr_ctrl.sv), on dvdd |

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
| en | digital in | Enable. Low clears the control logic on the next clock edge, holds every switch in reset and turns the tail and preamplifier off. It must be low for at least one clock after power-up. |
| range | digital in | 0 for ±150 mV, 1 for ±600 mV, sampled at clock 0 of a frame |
| chop | digital in | 0 for single frames, 1 for Y chopped across frame pairs, sampled at clock 0 of a frame |
| code[9:0] | digital out | Two's complement, positive when X·Y > 0, updated at clock 59 together with valid |
| valid | digital out | High for clock 59 of each enabled frame, except the first frame after en rises, and in chop mode except a frame that does not pair |

## Frame timing

Clock k counts 0 to 63, and every control change happens on a rising edge. The window is set by the steering alone, so it lasts exactly 40 clock periods.

| k | State |
|---|---|
| 0 to 3 | Reset. Floating gates at vgc, input plates at vref, output, top plate and hold tied to bal, DAC at midscale. range, chop and en are sampled at k = 0, and swap takes its value for the frame. |
| 4 to 6 | Reset switches open (4), Y gates shifted down and the cascode gate lifted (5), input plates moved to the pins (6), the Y plates to the opposite pins in a swapped frame |
| 7 | Top plate and hold released from bal |
| 8 to 47 | Window: the output is steered to the top plate |
| 48 | Output back to bal, break before make, preamplifier on, except in the settling frame |
| 49 to 58 | Ten trials, sign bit first. The DAC moves on the rising edge and the latch fires on the falling edge. The settling frame runs none and keeps the DAC at midscale. |
| 59 | Code and valid updated, except in the settling frame, preamplifier off |
| 60 | DAC to midscale, top plate and hold pulled to vref |
| 61 to 63 | Top plate and hold tied to bal again |

code holds its value until clock 59 of the next frame, so the host may read it on the edge that ends clock 59 or on any later one before then. The first frame after en rises only settles the bias: it runs the reset and the window but no trials, keeps the preamplifier off, and changes neither code nor valid.

## Chop mode

With chop high the Y input plates go to the opposite pins in every second frame (swap), and the logic negates that frame's SAR result r, so every offset that does not follow Y changes sign from frame to frame. The code of a chopped frame is floor((r(previous) + r(this)) / 2). Two frames pair only when the previous one was converted in chop mode or was the normal frame just before chop rose, with the opposite swap state, in the same sampled range, and was not the settling frame; valid is high only for a frame that pairs, and code changes only with valid. A range change, en falling and chop falling start the pairing again. With chop raised after frame n:

| Frame | chop at k = 0 | swap | valid | code at k = 59 |
|---|---|---|---|---|
| n | 0 | 0 | 1 | r(n) |
| n+1 | 1 | 1 | 1 | floor((r(n) + r(n+1)) / 2) |
| n+2 | 1 | 0 | 1 | floor((r(n+1) + r(n+2)) / 2) |
| n+3, range changed | 1 | 1 | 0 | held |
| n+4 | 1 | 0 | 1 | floor((r(n+3) + r(n+4)) / 2) |
| n+5, chop fallen | 0 | 0 | 1 | r(n+5) |

A chopped code comes every 32 us, as a single one does, but it is the mean of two windows 32 us apart, so it stands for the input about 16 us earlier, and after a step of the input one code mixes the old and the new input. With chop high from en rising the first code comes in the third frame. The mean halves the white noise power and suppresses the mirror's flicker noise at low frequencies. What follows Y stays: the sum of the two X pairs' offsets times tanh(ay), the X gates' reset-injection mismatch and the X divider mismatch times the input common mode less vref.

| X at zero, Y at the low-range peak, 8 mismatch samples at tt | Mean | Sigma | Mean ± 3 sigma | Unit | Source |
|---|---|---|---|---|---|
| Single frame | 3.4 | 13.0 | -35.6 to 42.4 | LSB | transistors |
| Chopped pair | -0.1 | 2.5 | -7.7 to 7.5 | LSB | transistors |

The same 8 samples (bench chop_offset in the CI run named under Electrical characteristics) give both lines: a settling frame, a normal frame and a swapped frame each. With both inputs at zero a chopped pair reads zero whatever the circuit does, so the chopped offset is measured with Y at the peak, where the X pairs' summed offset stays. With the inputs at zero the single frame's offset over 30 samples has a mean of 2.5 LSB and a sigma of 8.7 LSB. On transistors the pairs were formed as chop rose after a normal frame, and once with chop held across a change of the inputs; the other sequences are checked on the RTL by the logic bench.

## Transfer

In the window the cell's output current is

    Iout = IT tanh(ay) tanh(ax),    a = κ (C1/CT) V / (2 UT)

for each input, with IT the tail current and V the differential input. The current charges the top plate and the cell's output node, less what leaks back through the cell's output resistance, and the code is the top plate's change over the DAC's step per unit. At the low-range peak of both inputs the code is about ±279 at typical. The high range has the same arguments and the same code at its peak.

## Electrical characteristics

Every figure below is from `.ci/run` on a clean clone of commit 9393480, which ran `signoff run` on signoff/dahcorr.toml, signoff/gilbert_core.toml and signoff/cdac_array.toml and ended SIGNOFF PASS for all three. Three kinds of source appear. "Transistors" means ngspice with the kit's models, the Gilbert core and the CDAC's capacitor array from their extracted layouts (capacitance only) and every other block from its schematic with estimated wire loads; the control logic runs from its SystemVerilog source under d_cosim. "Model" means the real-number model of model/dahcorr_model.sv, with parameters from block benches at the same corner. "Logic" means Icarus on the RTL, or the routed netlist from the OpenROAD flow. The corners are tt (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, worst-case passives) and fast_hot (ff, 1.32 V, 70 C, best-case passives).

| Parameter | Conditions | tt | slow_cold | fast_hot | Limit | Unit | Source |
|---|---|---|---|---|---|---|---|
| Full-scale code, least signed | Both inputs at range peak, 4 sign pairs, both ranges | 279 | 294 | 244 | at least 120 | LSB | transistors |
| Full-scale code, greatest signed | Same frames | 281 | 302 | 246 | at most 420 | LSB | transistors |
| Nonlinearity | X at 11 levels, low range, Y at peak, of full scale | 2.04 | 2.41 | 1.90 | at most 3 | % | transistors |
| Noise at X | Low range, X zero, Y at peak, cell over the window plus X gate reset (estimate) | 241 | 207 | 314 | at most 400 | uV rms | transistors |
| Noise of a whole conversion at X | Same input, every term of the next table except quantization (estimate) | 271 | 227 | 379 | at most 400 own | uV rms | transistors |
| Offset, mean and 3 sigma | Inputs at zero, 30 mismatch samples | -23.7 to 28.7 | | | ±60 | LSB | transistors |
| Code at zero input | No mismatch | 1 | 3 | 1 | ±5 own | LSB | transistors |
| Chopped offset, mean and 3 sigma | X at zero, Y at the low-range peak, 8 mismatch samples | -7.7 to 7.5 | | | ±12 own | LSB | transistors |
| Chopped code, swap injection | X at the low-range peak, Y at zero | 0 | 0 | 0 | ±1 own | LSB | transistors |
| Chopped full-scale code, least | ++ and +- at the low-range peak, with the product's sign | 280 | 298 | 245 | at least 120 own | LSB | transistors |
| Chopped full-scale code, greatest | Same pairs | 280 | 298 | 245 | at most 420 own | LSB | transistors |
| Sum of the chopped codes at ++ and +- | Same pairs | 0 | 0 | 0 | ±2 own | LSB | transistors |
| Analog power | 31.25 kS/s, average of two frames | 2.252 | | | at most 2.5 | uW | transistors |
| In-phase sines over DC full scale | 50 kHz at range peak | 0.527 | 0.533 | 0.522 | 0.42 to 0.58 | | transistors |
| Quadrature sines over DC full scale | 50 kHz, 90 degrees | 0.004 | | | at most 0.05 | | transistors |
| Repeat of same-sign frames | Two full-scale frames in a row | 1 | 2 | 1 | at most 4 own | LSB | transistors |
| Over-range margin | X at twice the low-range peak, beyond the in-range full scale | 190 | 178 | 185 | at least 0 own | LSB | transistors |
| Recovery after over-range | Full scale after an over-range frame against after an in-range one | 0 | 0 | 0 | at most 4 own | LSB | transistors |
| Integrator time constant | Top-plate capacitance times output resistance, X zero, Y at peak | 983 | 1068 | 772 | at least 100 own | us | transistors |
| Headroom of M4, M6 and M8 | End of each full-scale window | 5.07 | 4.70 | 4.37 | at least 4 own | UT | transistors |
| Top plate settling | At each of 80 strobes, from its level before the next DAC move | 0.006 | 0.004 | 0.021 | at most 0.5 own | LSB | transistors |
| Preamplifier settling | At each small-signal strobe, at its input | 0.007 | 0.037 | 0.031 | at most 0.5 own | LSB | transistors |
| Floating-gate reset | Gates started 0.2 V from vgc, at the end of reset | 0.00 | 0.51 | 0.00 | at most 1 own | mV | transistors |
| CDAC major-carry DNL | Drawn array, each bottom pin driven alone | -0.015 | -0.014 | -0.017 | ±0.25 own | LSB | extracted array |
| CDAC INL | Same bench, worst of 1,024 codes | 0.017 | 0.016 | 0.019 | at most 0.25 own | LSB | extracted array |
| CDAC major-carry DNL, mean and 3 sigma | 30 mismatch samples | -0.34 to 0.34 | | | ±0.5 own | LSB | extracted array |
| Model against transistors | Low-range full scale, both signs, worst | 1.07 | 2.32 | 0.41 | at most 5 | % | model and transistors |
| High-range nonlinearity | X at 11 levels, Y at peak | 2.05 | 2.48 | 1.60 | at most 3 (stretch) | % | model |
| Converter DNL, low range | X ramp of 20,001 frames, code density, drawn bit weights | 0.164 | 0.164 | 0.164 | | LSB | model |
| Converter INL, low range | Same ramp, terminal-based | -7.32 | -7.31 | -7.32 | | LSB | model |
| Logic bench | Frame, codes, valid, enable, range and chop checks | 0 | | | 0 | failed checks | logic |
| Reset from unknown registers | en low for one clock | 0 | | | 0 | unknown outputs | logic |
| Routing | After detailed routing | 0 | | | 0 | violations | logic |
| Setup slack | Worst of slow and fast Liberty corners, 5% derate | 49.10 | | | at least 0 | ns | logic |
| Hold slack | Same corners and derate | 0.098 | | | at least 0 | ns | logic |
| Control logic power | Typical Liberty, estimated activity | 10.42 | | | reported | uW | logic |

"own" marks a row of the project's own beside the specification's. The offset samples have a mean of 2.5 LSB and a sigma of 8.7 LSB. The analog power is the average power that each host source delivers over two frames: avdd 1.587 uW, vref 0.049 uW, vgc 0.016 uW and the 500 nA bias at avdd 0.600 uW. A source that sinks on average counts as zero and never as a credit. vref sank on average before the array was drawn, because the top plate and hold are pulled down to it in every frame; the switches now also charge the drawn array's bottom nets from it, so it delivers 49 nW. The control logic's power is on dvdd, from OpenSTA with the typical Liberty on the routed netlist and an activity of 0.1 on every net (0.5 on cmp), which is above the register toggles of a frame; with the chop pairing's 16 more registers (the sampled chop, swap, and the previous frame's 11-bit result, swap state, range and settled flag, read from rtl/dahcorr_ctrl.sv) it rose from 6.62 uW in the whole run of commit ab805cc. Its hold slack is small because the routed wiring differs from the estimate under which the flow repaired hold.

The settling rows compare the top plate and the preamplifier's output 1 ns before each strobe with their levels 1 ns before the next DAC move, in the eight full-scale frames. The preamplifier's error is referred to its input by a gain fitted in the same frames, and only strobes whose settled input is within 10 mV are judged, because a limited output with a large input says nothing about its input and cannot turn the decision.

The converter's DNL and INL come from the model (`make dnl DNL_RUN=... LABEL="b55cfe5, clean-clone CI"`, tools/dnl.tcl, on the array's sign-off folder of the clean-clone CI run of commit b55cfe5, whose array figures equal those of the run above), with the model at its tt parameters, no comparator noise and the ten bit weights of each corner's array bench. They are set by the cell's tanh, whose slope falls towards full scale, and are the same with ideal binary weights (0.164 and -7.33 LSB); the drawn weights move them by -0.055 LSB of DNL and 0.04 to 0.05 LSB of INL, about the resolution of 36 frames a code. The array's own DNL and INL are the rows above from its bench. At the high range the converter gives 0.162 LSB and -7.21 LSB.

### Noise

A conversion's noise at X has six terms. ngspice has no periodic noise analysis, so each term is an estimate from .noise at the operating point of its phase, or a kT/C. The noise bench (bench/noise.tcl) prints them all at each corner, and the specification's row counts the first two.

| Term at X (uV rms) | How it is estimated | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Cell over the window | .noise of the extracted cell and the tail at the window operating point, weighted by sinc² of the 20 us window from 1 Hz, over the gain into the same load | 157.6 | 125.3 | 236.5 |
| X gate reset | sqrt(2 k T CT) / C1 on the extracted gate capacitance | 181.8 | 164.5 | 206.3 |
| Window noise (specification's row) | root sum of the two above | 240.6 | 206.8 | 313.9 |
| Preamplifier | .noise of the preamp with the latch as load and the hold released, 1 Hz to 10 GHz, over its gain, then over the gain from X to the top plate | 114.4 | 85.1 | 188.8 |
| Hold | kT/C of the hold at its release from bal, over the gain from X to the top plate | 33.4 | 28.4 | 43.6 |
| Latch | differential drain-current noise of the pair at the middle of its integration, averaged over t = Cp V_Tn / I, over its gm, the preamp's gain and the gain from X to the top plate (hand estimate) | 36.8 | 19.7 | 82.8 |
| Top-plate release | kT/C of the top plate at its release from bal, over the gain from X to the top plate | 15.7 | 13.2 | 20.4 |
| Whole conversion (own row) | root sum of the six terms | 271.5 | 226.7 | 378.6 |

The gain from X to the top plate is measured in the same bench as gm tau (1 - exp(-T / tau)) / C, with gm the cell's short-circuit transconductance at 1 kHz, tau = C / g_out from its output conductance, C the top plate's capacitance with the CDAC in the window and T = 20 us. It is 0.962, 1.041 and 0.830 V/V, with C at 18.2, 19.9 and 16.5 pF, the drawn array's wiring included. The latch and comparator terms come from these figures of the same bench.

| Latch and comparator figure | tt | slow_cold | fast_hot | Unit |
|---|---|---|---|---|
| Integration time t = Cp V_Tn / I | 3.12 | 6.91 | 1.95 | ns |
| Drain capacitance Cp | 28.9 | 31.3 | 26.5 | fF |
| I / gm of the pair | 49.8 | 38.6 | 59.2 | mV |
| Latch noise at its input | 211 | 161 | 270 | uV rms |
| Preamp gain | 5.97 | 7.88 | 3.93 | |
| Preamp noise at the top plate | 110 | 89 | 157 | uV rms |
| Hold capacitance as sampled | 4.01 | 4.33 | 3.62 | pF |

The window noise is a stretch figure of 300 uV, which is missed at fast_hot with 313.9 uV. The whole conversion leaves 21.4 uV below its 400 uV row at fast_hot; with the schematic CDAC it was 375.4 uV (clean-clone CI run of commit c7dfc7b), and the drawn array's larger top plate lowers the gain from X to the top plate, which raises each comparator term referred to X. Both of its terms are set by the drawn core (the Y divider and the X gates' CT). It was 326.3 uV in the whole run of commit ab805cc, before the 48/4 um X pairs and the Y swap switches.

### Model parameters

The model takes these parameters from its block benches in the same run. The bit weights are the ten bottom pins' capacitances to top in the mean unit, from the array's weight deck run on the extracted array inside the model bench.

| Parameter | tt | slow_cold | fast_hot | Unit |
|---|---|---|---|---|
| Tail current over ibias | 1.001 | 0.989 | 1.010 | |
| Slope factor, X pairs and Y pair | 0.799, 0.768 | 0.797, 0.763 | 0.803, 0.775 | |
| C1/CT of the X gates, low and high range | 0.2061, 0.0515 | 0.2086, 0.0522 | 0.2031, 0.0508 | |
| C1/CT of the Y gates, low and high range | 0.2768, 0.0692 | 0.2776, 0.0694 | 0.2758, 0.0690 | |
| Output resistance above and below bal | 54.2, 56.4 | 54.0, 56.2 | 47.2, 55.0 | MOhm |
| Top plate and output node in the window | 18.21 | 19.88 | 16.53 | pF |
| DAC step on the top plate over vref | 0.954 | 0.956 | 0.951 | mV/V |
| Comparator offset and noise at its input | 0.57, 0.121 | 0.56, 0.098 | 0.67, 0.173 | mV |
| Bit weights 9 to 0, from the array's bench on the extraction | 511.992, 255.999, 128.006, 64.003, 32.001, 15.992, 8.003, 4.001, 2.001, 1.002 | 511.993, 255.999, 128.006, 64.002, 32.001, 15.992, 8.003, 4.001, 2.001, 1.002 | 511.992, 255.998, 128.007, 64.003, 32.001, 15.991, 8.003, 4.002, 2.001, 1.002 | units |

## Typical curves

![Output code against X at several Y, both ranges, model](transfer.png)

![Deviation from the best-fit line, low range, transistors](nonlinearity.png)

![Zero-input codes of the 30 mismatch samples at tt, transistors](offset.png)

![Noise density at X, alone and weighted by the window, transistors](noise.png)

![Converter DNL and INL over a fine X ramp, low range, model with the drawn array's bit weights](dnl.png)

The first four plots are made by `make plots PLOT_RUN=... LABEL="9393480, clean-clone CI"` (tools/plots.tcl with gnuplot) from the sign-off folder of the CI run above, and the last by `make dnl` from the array's folder of the run of commit b55cfe5, and each names its run and source. The transfer plot's model runs with ideal bit weights, which differ from the drawn ones by less than 0.01 unit.

## Layout

The Gilbert core is drawn from the kit's generators by layout/gilbert_core.tcl, with X pairs of 48/4 um. It measures 89,445 um2, passes the kit's KLayout DRC and matches its schematic in netgen (`signoff run signoff/gilbert_core.toml` in the CI run above, SIGNOFF PASS). The picture is drawn by doc/plot_layout.py from the GDS of the work committed as a7b3d0c, whose layout script is unchanged since.

![Gilbert core layout](gilbert_core.png)

The CDAC's capacitor array is drawn by layout/cdac_array.tcl from the kit's cap_cmim generator: 1,023 bit units and a termination unit of 3.3 um, 32 by 32 on one centroid, inside a ring of 132 dummies with both plates on avss, in 39,604 um2. Bit 9 takes a checkerboard and every other bit point-symmetric pairs, so a linear gradient cancels in each bit. The bottom plates reach Metal3 tracks along the columns, under a Metal4 mesh on avss wherever a track crosses a gap between plates, and the top plate is strapped in TopMetal1 along the rows over the MIMs only and leaves on a TopMetal2 spine. It passes the kit's KLayout DRC and matches `ip/cdac_array.spice` in netgen, and the bit weights below are from its extraction (`signoff run signoff/cdac_array.toml` in the CI run above, SIGNOFF PASS). The picture is drawn by doc/plot_layout.py from the GDS of the work committed as 098015a, whose layout script is unchanged since.

| Bit weights from the extracted array | tt | slow_cold | fast_hot | Unit |
|---|---|---|---|---|
| Mean unit, each bit's capacitance to top over its units | 17.30 | 18.93 | 15.67 | fF |
| Bit 9 to bit 0 | 511.992, 255.999, 128.006, 64.003, 32.001, 15.992, 8.003, 4.001, 2.001, 1.002 | 511.993, 255.999, 128.006, 64.002, 32.001, 15.992, 8.003, 4.001, 2.001, 1.002 | 511.992, 255.998, 128.007, 64.003, 32.001, 15.991, 8.003, 4.002, 2.001, 1.002 | mean units |
| Greatest major-carry DNL, at the 16 carry | -0.015 | -0.014 | -0.017 | LSB |
| Greatest INL | 0.017 | 0.016 | 0.019 | LSB |
| Bit 9's capacitance to top outside its units | 222.8 | 222.8 | 222.8 | fF |
| Top plate to avss outside the units | 207.0 | 207.0 | 207.0 | fF |
| Bottom nets 9, 8 and 7 to everything but top | 2947, 2023, 1824 | same | same | fF |

The extraction's wiring capacitances do not change with the corner; the MIM's do. Each unit carries about 0.44 fF of coupling to top outside its MIM, on every bit alike within 0.05 fF. With the kit's MIM mismatch, 30 fixed-seed samples at tt give the worst carry's mean and 3 sigma at -0.34 to 0.34 LSB.

![CDAC array layout](cdac_array.png)

## Model

model/dahcorr_model.sv has the channel's ports, with the analog inputs as real, and instantiates the control logic. Its parameters are module parameters, and bench/model.tcl writes them at each corner from the block benches before it runs the model in Icarus. The model carries the tanh of both inputs, both ranges, the leak through the cell's output resistance, the cell's offset current, the DAC step, the comparator's offset and a seeded comparator noise. It leaves out the headroom limits of the cell, so an over-range input saturates only through the tanh and the SAR's extreme codes. It is held to the transistors on the low-range full-scale code at each corner. The DAC's move is the sum of its bits' weights, which the model bench measures on the extracted array at each corner, so the model's codes carry the drawn array's DNL. The comparator noise is the preamplifier's .noise with the latch as its load, with the kT/C that the hold keeps from bal, and the latch's integration-phase noise over the preamplifier's gain, estimated as in the noise bench. The latch's regeneration after the integration is not counted.

## Not met

The stretch noise row (300 uV) is missed at fast_hot with 313.9 uV. The extracted coupling capacitance on each X floating gate sums to 158 fF on gxp and 156 fF on gxn in the same run, against the 50 fF planned, although the two agree within 2.3 fF. At the split-supply crossing (ff, avdd 1.32 V, dvdd 1.08 V, 70 C) the analog power is 2.980 uW in the crossing run of commit a1de244 (doc/crossings.md), above 2.5 uW, which the specification holds at typical only. The crossings were not run again after the chop mode, the 48/4 um X pairs and the drawn CDAC array. These items stand on the pending list in signoff/pending with three findings about the kit's rule decks.
