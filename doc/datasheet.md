# dahcorr datasheet

dahcorr is a four-quadrant correlating converter for the sensor port of a low-power microcontroller, on IHP SG13G2. It multiplies a differential sensor signal X by a differential excitation reference Y in a subthreshold floating-gate Gilbert cell, integrates the product current for 20 us on the top plate of a 10-bit capacitive DAC, and converts the stored charge by successive approximation into a signed code. One conversion takes a frame of 64 clocks at 2 MHz, so a code arrives every 32 us (31.25 kS/s), on about 2.2 uW of analog power at typical.

There is no amplifier in a feedback loop and no self-biased block. Every bias comes from the host's 500 nA tail bias, its gate reset voltage vgc and its 0.5 V reference, so no stability or start-up figure applies.

## Block diagram

```
 xp,xn ─[C1a|C1b range sw]─┐                         ┌──────────── cdac ───────────┐
 yp,yn ─[C1a|C1b range sw]─┤ gilbert                 │ 512..1 Cu + dummy, bottom    │
 vgc   ─[reset sw, C2]─────┤ 3 FG pairs, cascodes,   ├─ out ─► top plate ◄─ d[9:0]  │
 vref  ─[input plates]─────┤ vcas lift, PMOS mirror  │ top ← vref, then ← bal       │
                           │ steer: out ↔ bal        │                              │
                           └──────┬─────────── bal ──┴──────────────┬──────────────┘
 ibias ─► tail (cascoded 1:1) ────┘                 top, hold(bal) ─► preamp ─► latch
 clk,en,range ─► ctrl (SystemVerilog SAR and frame timing) ─► switches, d[9:0], code[9:0], valid
```

| Block | Function |
|---|---|
| Gilbert cell | The Y pair drives two cross-coupled X pairs, each floating gate fed through a capacitor divider (C1/CT 0.20 on X and 0.28 on Y in the low range, a quarter of that in the high range). NMOS cascodes on the X drains, their gate lifted 0.22 V from vref in each frame, PMOS mirror load, steering of the output between the top plate and bal, break before make. The matching-critical core is drawn. |
| Tail | 1:1 self-cascoded NMOS mirror of ibias, with an enable |
| CDAC | Ten binary groups of a 3.3 um cap_cmim unit (about 16 fF) and a dummy, bottom plates switched between vref and avss |
| Preamplifier | NMOS pair on rhigh loads, gain 4 to 8, 87 fF on each output, powered only during the trials, against a 4 pF hold sampled from bal |
| Latch | StrongARM latch with a current-limited clocked tail and 24 fF on each drain, and an SR output latch, fired by the trial strobe |
| Control | Frame counter, phase decode, SAR register, code and valid (rtl/dahcorr_ctrl.sv), on dvdd |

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
| code[9:0] | digital out | Two's complement, positive when X·Y > 0, updated at clock 59 |
| valid | digital out | High for clock 59 of each enabled frame, except the first frame after en rises |

## Frame timing

Clock k counts 0 to 63, and every control change happens on a rising edge. The window is set by the steering alone, so it lasts exactly 40 clock periods.

| k | State |
|---|---|
| 0 to 3 | Reset. Floating gates at vgc, input plates at vref, output, top plate and hold tied to bal, DAC at midscale. range and en are sampled at k = 0. |
| 4 to 6 | Reset switches open (4), Y gates shifted down and the cascode gate lifted (5), input plates moved to the pins (6) |
| 7 | Top plate and hold released from bal |
| 8 to 47 | Window: the output is steered to the top plate |
| 48 | Output back to bal, break before make, preamplifier on |
| 49 to 58 | Ten trials, sign bit first. The DAC moves on the rising edge and the latch fires on the falling edge. |
| 59 | Code and valid updated, preamplifier off |
| 60 | DAC to midscale, top plate and hold pulled to vref |
| 61 to 63 | Top plate and hold tied to bal again |

code holds its value until clock 59 of the next frame, so the host may read it on the edge that ends clock 59 or on any later one before then. The first frame after en rises only settles the bias and gives no valid.

## Transfer

In the window the cell's output current is

    Iout = IT tanh(ay) tanh(ax),    a = κ (C1/CT) V / (2 UT)

for each input, with IT the tail current and V the differential input. The current charges the top plate and the cell's output node, less what leaks back through the cell's output resistance, and the code is the top plate's change over the DAC's step per unit. At the low-range peak of both inputs the code is about ±279 at typical. The high range has the same arguments and the same code at its peak.

## Electrical characteristics

Every figure below is from the whole run `signoff run -j 4 signoff/dahcorr.toml` of commit ab805cc. Three kinds of source appear. "Transistors" means ngspice with the kit's models, the Gilbert core from its extracted layout (capacitance only) and every other block from its schematic with estimated wire loads; the control logic runs from its SystemVerilog source under d_cosim. "Model" means the real-number model of model/dahcorr_model.sv, with parameters from block benches at the same corner. "Logic" means Icarus on the RTL, or the routed netlist from the OpenROAD flow. The corners are tt (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, worst-case passives) and fast_hot (ff, 1.32 V, 70 C, best-case passives).

| Parameter | Conditions | tt | slow_cold | fast_hot | Limit | Unit | Source |
|---|---|---|---|---|---|---|---|
| Full-scale code, least signed | Both inputs at range peak, 4 sign pairs, both ranges | 278 | 291 | 245 | at least 120 | LSB | transistors |
| Full-scale code, greatest signed | Same frames | 280 | 298 | 247 | at most 420 | LSB | transistors |
| Nonlinearity | X at 11 levels, low range, Y at peak, of full scale | 1.92 | 2.24 | 1.85 | at most 3 | % | transistors |
| Noise at X | Low range, X zero, Y at peak, cell over the window plus X gate reset (estimate) | 247 | 216 | 326 | at most 400 | uV rms | transistors |
| Noise of a whole conversion at X | Same input, every term of the next table except quantization (estimate) | 278 | 235 | 389 | at most 400 own | uV rms | transistors |
| Offset, mean and 3 sigma | Inputs at zero, 30 mismatch samples | -31.4 to 30.9 | | | ±60 | LSB | transistors |
| Code at zero input | No mismatch | 1 | 3 | 0 | ±5 own | LSB | transistors |
| Analog power | 31.25 kS/s, average of two frames | 2.179 | | | at most 2.5 | uW | transistors |
| In-phase sines over DC full scale | 50 kHz at range peak | 0.525 | 0.534 | 0.524 | 0.42 to 0.58 | | transistors |
| Quadrature sines over DC full scale | 50 kHz, 90 degrees | 0.004 | | | at most 0.05 | | transistors |
| Repeat of same-sign frames | Two full-scale frames in a row | 2 | 1 | 1 | at most 4 own | LSB | transistors |
| Over-range margin | X at twice the low-range peak, beyond the in-range full scale | 193 | 183 | 188 | at least 0 own | LSB | transistors |
| Recovery after over-range | Full scale after an over-range frame against after an in-range one | 0 | 0 | 0 | at most 4 own | LSB | transistors |
| Integrator time constant | Top-plate capacitance times output resistance, X zero, Y at peak | 869 | 937 | 695 | at least 100 own | us | transistors |
| Headroom of M4, M6 and M8 | End of each full-scale window | 5.68 | 5.59 | 4.32 | at least 4 own | UT | transistors |
| Top plate settling | At each of 80 strobes, from its level before the next DAC move | 0.007 | 0.066 | 0.023 | at most 0.5 own | LSB | transistors |
| Preamplifier settling | At each small-signal strobe, at its input | 0.007 | 0.120 | 0.027 | at most 0.5 own | LSB | transistors |
| Floating-gate reset | Gates started 0.2 V from vgc, at the end of reset | 0.00 | 0.30 | 0.00 | at most 1 own | mV | transistors |
| Model against transistors | Low-range full scale, both signs, worst | 1.08 | 2.01 | 0.41 | at most 5 | % | model and transistors |
| High-range nonlinearity | X at 11 levels, Y at peak | 1.92 | 2.31 | 1.53 | at most 3 (stretch) | % | model |
| Logic bench | Frame, codes, valid, enable and range checks | 0 | | | 0 | failed checks | logic |
| Reset from unknown registers | en low for one clock | 0 | | | 0 | unknown outputs | logic |
| Routing | After detailed routing | 0 | | | 0 | violations | logic |
| Setup slack | Worst of slow and fast Liberty corners, 5% derate | 49.27 | | | at least 0 | ns | logic |
| Hold slack | Same corners and derate | 0.094 | | | at least 0 | ns | logic |
| Control logic power | Typical Liberty, estimated activity | 6.62 | | | reported | uW | logic |

"own" marks a row of the project's own beside the specification's. The offset samples have a mean of -0.2 LSB and a sigma of 10.4 LSB. The analog power is the average power that each host source delivers over two frames: avdd 1.563 uW, vgc 0.016 uW and the 500 nA bias at avdd 0.600 uW. A source that sinks on average counts as zero and never as a credit, and vref sinks 69 nA on average at tt, because the top plate and hold are pulled down to it in every frame. The control logic's power is on dvdd, from OpenSTA with the typical Liberty on the routed netlist and an activity of 0.1 on every net (0.5 on cmp), which is above the register toggles of a frame. Its hold slack is small because the routed wiring differs from the estimate under which the flow repaired hold.

The settling rows compare the top plate and the preamplifier's output 1 ns before each strobe with their levels 1 ns before the next DAC move, in the eight full-scale frames. The preamplifier's error is referred to its input by a gain fitted in the same frames, and only strobes whose settled input is within 10 mV are judged, because a limited output with a large input says nothing about its input and cannot turn the decision. The preamplifier's output time constant is 24, 29 and 17 ns at tt, slow_cold and fast_hot with the latch as its load.

### Noise

A conversion's noise at X has six terms. ngspice has no periodic noise analysis, so each term is an estimate from .noise at the operating point of its phase, or a kT/C. The noise bench (bench/noise.tcl) prints them all at each corner, and the specification's row counts the first two.

| Term at X (uV rms) | How it is estimated | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Cell over the window | .noise of the extracted cell and the tail at the window operating point, weighted by sinc² of the 20 us window from 1 Hz, over the gain into the same load | 164.9 | 136.4 | 251.6 |
| X gate reset | sqrt(2 k T CT) / C1 on the extracted gate capacitance | 183.9 | 167.1 | 207.7 |
| Window noise (specification's row) | root sum of the two above | 247.0 | 215.7 | 326.3 |
| Preamplifier | .noise of the preamp with the latch as load and the hold released, 1 Hz to 10 GHz, over its gain, then over the gain from X to the top plate | 115.5 | 86.5 | 188.4 |
| Hold | kT/C of the hold at its release from bal, over the gain from X to the top plate | 33.7 | 28.8 | 43.5 |
| Latch | differential drain-current noise of the pair at the middle of its integration, averaged over t = Cp V_Tn / I, over its gm, the preamp's gain and the gain from X to the top plate (hand estimate) | 37.2 | 20.0 | 82.6 |
| Top-plate release | kT/C of the top plate at its release from bal, over the gain from X to the top plate | 16.0 | 13.6 | 20.6 |
| Whole conversion (own row) | root sum of the six terms | 277.7 | 235.4 | 388.7 |

The gain from X to the top plate is measured in the same bench as gm tau (1 - exp(-T / tau)) / C, with gm the cell's short-circuit transconductance at 1 kHz, tau = C / g_out from its output conductance, C the top plate's capacitance with the CDAC in the window and T = 20 us. It is 0.953, 1.024 and 0.832 V/V, with C at 17.7, 19.4 and 16.1 pF. The latch and comparator terms come from these figures of the same bench.

| Latch and comparator figure | tt | slow_cold | fast_hot | Unit |
|---|---|---|---|---|
| Integration time t = Cp V_Tn / I | 3.12 | 6.91 | 1.95 | ns |
| Drain capacitance Cp | 28.9 | 31.3 | 26.5 | fF |
| I / gm of the pair | 49.8 | 38.6 | 59.2 | mV |
| Latch noise at its input | 211 | 161 | 270 | uV rms |
| Preamp gain | 5.97 | 7.88 | 3.93 | |
| Preamp noise at the top plate | 110 | 89 | 157 | uV rms |
| Hold capacitance as sampled | 4.01 | 4.33 | 3.62 | pF |

The window noise is a stretch figure of 300 uV, which is missed at fast_hot. Both of its terms are set by the drawn core (the Y divider and the X gates' CT).

### Model parameters

The model takes these parameters from its block benches in the same run.

| Parameter | tt | slow_cold | fast_hot | Unit |
|---|---|---|---|---|
| Tail current over ibias | 1.001 | 0.989 | 1.010 | |
| Slope factor, X pairs and Y pair | 0.791, 0.768 | 0.791, 0.763 | 0.794, 0.775 | |
| C1/CT of the X gates, low and high range | 0.2014, 0.0503 | 0.2022, 0.0506 | 0.2004, 0.0501 | |
| C1/CT of the Y gates, low and high range | 0.2769, 0.0692 | 0.2777, 0.0695 | 0.2759, 0.0690 | |
| Output resistance above and below bal | 49.2, 50.6 | 48.6, 50.1 | 43.7, 50.0 | MOhm |
| Top plate and output node in the window | 17.74 | 19.41 | 16.07 | pF |
| DAC step on the top plate over vref | 0.954 | 0.956 | 0.951 | mV/V |
| Comparator offset and noise at its input | 0.56, 0.121 | 0.56, 0.098 | 0.64, 0.173 | mV |

## Typical curves

![Output code against X at several Y, both ranges, model](transfer.png)

![Deviation from the best-fit line, low range, transistors](nonlinearity.png)

![Zero-input codes of the 30 mismatch samples at tt, transistors](offset.png)

![Noise density at X, alone and weighted by the window, transistors](noise.png)

The plots are made by `make plots LABEL="ab805cc, whole"` (tools/plots.tcl with gnuplot) from the run above, and each names its run and source.

## Layout

The Gilbert core is drawn from the kit's generators by layout/gilbert_core.tcl. It measures 81,109 um2, passes the kit's KLayout DRC and matches its schematic in netgen (`signoff run signoff/gilbert_core.toml` on the work of commit ab805cc, SIGNOFF PASS). The picture is drawn by doc/plot_layout.py from the GDS of commit b64ec82, whose layout script is unchanged since.

![Gilbert core layout](gilbert_core.png)

## Model

model/dahcorr_model.sv has the channel's ports, with the analog inputs as real, and instantiates the control logic. Its parameters are module parameters, and bench/model.tcl writes them at each corner from the block benches before it runs the model in Icarus. The model carries the tanh of both inputs, both ranges, the leak through the cell's output resistance, the cell's offset current, the DAC step, the comparator's offset and a seeded comparator noise. It leaves out the headroom limits of the cell, so an over-range input saturates only through the tanh and the SAR's extreme codes. It is held to the transistors on the low-range full-scale code at each corner. The comparator noise is the preamplifier's .noise with the latch as its load, with the kT/C that the hold keeps from bal, and the latch's integration-phase noise over the preamplifier's gain, estimated as in the noise bench. The latch's regeneration after the integration is not counted.

## Not met

The stretch noise row (300 uV) is missed at fast_hot with 326 uV. The wiring on each X floating gate is 116 fF on gxp and 115 fF on gxn in the extraction of the same design, against the 50 fF planned, although the two agree within 1 fF. At the split-supply crossing (ff, avdd 1.32 V, dvdd 1.08 V, 70 C) the analog power is 2.980 uW in the crossing run of commit a1de244 (doc/crossings.md), above 2.5 uW, which the specification holds at typical only. The full-scale crossing run at slow_bcs stopped in ngspice with "timestep too small" and gave no figure, while the same deck with another print step ran through with every row met. These items stand on the pending list in signoff/pending with three findings about the kit's rule decks.
