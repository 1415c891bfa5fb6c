# dahcorr

dahcorr is a four-quadrant correlating converter for the sensor port of a low-power microcontroller, on IHP SG13G2. A subthreshold floating-gate Gilbert cell multiplies a sensor signal X by an excitation reference Y. The product current is integrated for 20 us directly on the top plate of a 10-bit capacitive DAC, and a SAR converts the stored charge into a signed code. A conversion takes one frame of 64 clocks at 2 MHz, so a code arrives every 32 us, and the analog blocks drew 2.18 uW at typical in the run of the table below.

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

Each input reaches its floating gate only through a capacitor divider, so C1/CT scales the tanh argument down and widens the linear range. Switching part of C1 gives both inputs two ranges, ±150 mV and ±600 mV differential peak. The X pairs' drains are cascoded, so the cell's output resistance holds the integrator's leak to a time constant of about 1 ms, fifty windows. The cascode gate vcas is a switched-capacitor bias that draws no current: it is reset to vgc with the floating gates and lifted by 0.22 V when the Y shift is applied, as its plate swings from avss to vref, which sets the X drains a fixed step above the X sources at every supply. The cell's output is steered to the top plate for exactly 40 clocks and to the balance node bal otherwise. The comparator is a StrongARM latch behind a preamplifier that is powered only during the ten trials and compares the top plate with a 4 pF hold sampled from bal when the top plate is released. The latch's tail is a clocked switch under a long current-limiting device, so its pair integrates at low overdrive on 24 fF drain capacitors for a few ns, which keeps its noise small.

## Results

The figures below are from the whole run `signoff run -j 4 signoff/dahcorr.toml` of commit ab805cc on 2026-12-25, which ended SIGNOFF PASS, and from `signoff run signoff/gilbert_core.toml` on the same design, which ended SIGNOFF PASS as well. The stretch noise row, missed at fast_hot, gates nothing, and the three planted faults of the channel (gate reset, model and logic) were each caught. In every channel bench the Gilbert core (`gilbert_core`) is simulated from its extracted layout, capacitance only, and every other block from its schematic, in ngspice with the kit's models. signoff's own table calls these figures schematic because the other blocks are. The offset row uses the kit's mismatch models with fixed seeds. The model rows compare the real-number model, with parameters from block benches at each corner, with three frames of the same transistors (bench `model`); the model's own row takes its figure from bench `model_blocks`, which runs the same block benches and model without the frames and prints the same model figures, so that its planted fault reruns only those, and the logic rows come from Icarus on the RTL and from the routed netlist of the OpenROAD flow. The datasheet (doc/datasheet.md) has the same figures with every noise term, the model's parameters and the main curves.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Full-scale product, least signed code of 8 (LSB) | at least 120 | 278 | 291 | 245 | met |
| Full-scale product, greatest signed code of 8 (LSB) | at most 420 | 280 | 298 | 247 | met |
| Nonlinearity, low range (% of full scale) | at most 3 | 1.92 | 2.24 | 1.85 | met |
| Noise at X, cell over the window and X gate reset, estimate (uV rms) | at most 400 | 247 | 216 | 326 | met |
| Noise at X, stretch (uV rms) | at most 300 | 247 | 216 | 326 | missed at fast_hot (stretch) |
| Offset, 30 mismatch samples, mean and 3 sigma (LSB) | ±60 | -31.4 to 30.9 | | | met |
| Analog power at 31.25 kS/s (uW) | at most 2.5 | 2.179 | | | met |
| Model full-scale code against the transistors (%) | at most 5 | 1.08 | 2.01 | 0.41 | met |
| High-range nonlinearity from the model, stretch (%) | at most 3 | 1.92 | 2.31 | 1.53 | met |
| In-phase 50 kHz sines over the DC full scale | 0.42 to 0.58 | 0.525 | 0.534 | 0.524 | met |
| Quadrature 50 kHz sines over the DC full scale | at most 0.05 | 0.004 | | | met |
| Logic bench around the model, failed checks | 0 | 0 | | | met |
| Reset test, unknown outputs after one clock with en low | 0 | 0 | | | met |
| Control logic after detailed routing, violations | 0 | 0 | | | met |
| Worst setup slack, slow and fast Liberty, 5% derate (ns) | at least 0 | 49.27 | | | met |
| Worst hold slack, slow and fast Liberty, 5% derate (ns) | at least 0 | 0.094 | | | met |
| Control logic power, typical Liberty (uW, stretch) | reported | 6.62 | | | reported |
| Noise of a whole conversion at X except quantization, estimate (uV rms, own row) | at most 400 | 278 | 235 | 389 | met |
| Held levels of the noise bench from the transient's (mV, own row) | at most 1 | 0.00 | 0.00 | 0.00 | met |
| Top plate at each strobe from its settled level (LSB, own row) | at most 0.5 | 0.007 | 0.066 | 0.023 | met |
| Preamplifier at each small-signal strobe from its settled value, at its input (LSB, own row) | at most 0.5 | 0.007 | 0.120 | 0.027 | met |
| Repeat of same-sign full-scale frames (LSB, own row) | at most 4 | 2 | 1 | 1 | met |
| Headroom of M4, M6 and M8 at the end of a full-scale window (UT, own row) | at least 4 | 5.68 | 5.59 | 4.32 | met |
| Floating gate from vgc after reset (mV, own row) | at most 1 | 0.00 | 0.30 | 0.00 | met |
| Integrator leak, time constant (us, own row) | at least 100 | 869 | 937 | 695 | met |
| Code with the inputs at zero, no mismatch (LSB, own row) | ±5 | 1 | 3 | 0 | met |
| Over-range code beyond the in-range full scale (LSB, own row) | at least 0 | 193 | 183 | 188 | met |
| Full scale after an over-range frame against after an in-range one (LSB, own row) | at most 4 | 0 | 0 | 0 | met |
| Least full-scale code of the model, low range (LSB, own row) | 120 to 420 | 276 | 291 | 247 | met |

The held-level row of the noise bench reads 0.00 by construction, as an inductor beside each hold fixes its DC level; it guards the bench against a return to a resistive hold, which left the gates 33 to 46 mV high (doc/failures.md), and is not counted as a test of the design. The offset samples have a mean of -0.2 LSB and a sigma of 10.4 LSB. The full-scale bench also prints the top-plate swing at the end of the window (133, 141 and 118 mV at tt, slow_cold and fast_hot), the least VDS of M4 and M6 there (147, 132 and 158 mV), M8's least VSD (194, 252 and 128 mV) and the wall time of a frame (about 63 s on one thread, with eight runs sharing the machine). The noise bench measures C1/CT of the X gates as 0.201, 0.202 and 0.200 and their capacitance as 6.04, 6.60 and 5.47 pF, with xp and xn driven in antiphase, and the gain from X to the top plate over the window as 0.95, 1.02 and 0.83 V/V. The power is what each host source delivers, averaged over two frames: avdd 1.563 uW, vgc 0.016 uW and the 500 nA bias at avdd 0.600 uW, while vref sinks on average and counts as zero. The spec checks of the channel run took 2426 s of wall time on 4 cores, with the crossing runs sharing the machine, and its fault checks 622 s, when the model fault still reran the transistor frames. `.ci/run` on a clean clone of commit 9f367cf, which changes only how the model's own row and the order of the own rows are run, with an empty HOME, took 18 minutes (1077 s) on 8 cores, 1042 s of them the channel's spec checks and 19 s its fault checks; it gave the same figure on every row and ended SIGNOFF PASS for both configurations. The same on commit 94ff5fe, which changes only tests, comments and documents, took 22 minutes (1339 s; spec checks 1286 s, fault checks 31 s), with the same figures and verdicts.

The drawn core is 81,109 um2 (doc/gilbert_core.png, drawn by doc/plot_layout.py from the GDS of commit b64ec82, whose layout script is unchanged since). Its rows below are from `signoff run signoff/gilbert_core.toml` on the work of commit ab805cc. The kit's KLayout DRC finds no error in it and netgen matches it to `ip/gilbert_core.spice`. Its own rows, on the extracted layout:

| Row of `signoff/gilbert_core.toml` | Limit | Figure |
|---|---|---|
| C1/CT of the X gates, plates in antiphase | 0.18 to 0.23 | 0.200 to 0.202 |
| Total capacitance on gxp less that on gxn (fF) | at most 5 | 0.94 |
| Greatest distance from N+ outside NWell to a substrate tie, LU.b (um) | at most 20 | 3.72 |
| Space beside wide Metal2 to Metal5 less 0.24 um (um) | at least 0 | 0.26 |
| Space beside lines over 10 um wide and long less 0.6 um (um) | at least 0 | 0.00 |
| Via4 to MIM (um) | at least 0.81 | 1.03 |

The core has no Metal1 wider than 0.3 um beside another and no TopMetal2 wider than 5 um, so those two margins print 1000, the script's mark for nothing to measure. The wiring on each X floating gate is 116 fF on gxp and 115 fF on gxn (the extraction in the core run above), against the 50 fF planned, and stays on the pending list.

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
| code[9:0] | digital out | Two's complement, positive when X·Y > 0, updated at clock 59 |
| valid | digital out | High for clock 59 of each enabled frame, except the first frame after en rises, which only settles the bias |

## Frame

Clock k counts 0 to 63, and every control change happens on a rising edge.

| k | State |
|---|---|
| 0 to 3 | Reset: floating gates at vgc, input plates at vref, output, top plate and hold tied to bal, DAC at midscale |
| 4 to 6 | Reset switches open (k = 4), Y gates shifted down by about 0.11 V and the cascode gate lifted (k = 5), input plates moved to the pins (k = 6) |
| 7 | Top plate and hold released from bal |
| 8 to 47 | Window: the output is steered to the top plate |
| 48 | Output back to bal, break before make, preamplifier on |
| 49 to 58 | Ten trials, sign bit first; the DAC moves on the rising edge and the latch fires on the falling edge |
| 59 | Code and valid updated, preamplifier off |
| 60 | DAC to midscale, top plate and hold pulled to vref |
| 61 to 63 | Top plate and hold tied to bal again, so the mirror diodes bring them to the same level in every frame |

## Using it

The project needs the `signoff` command of this machine, ngspice with Verilator (`ngspice vlnggen`), Icarus Verilog, Tcl with tcllib, Magic, netgen and KLayout, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`. The datasheet's plots also need gnuplot, which `make plots` installs from Debian when it is missing. `signoff` is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list in `signoff/pending`.

To convert one frame at typical, with X at +75 mV and Y at +150 mV in the low range:

    make frame

It builds the control logic, runs a settling frame and one conversion of the whole channel on transistors, and prints the bench's figures on one line, ending with the signed code. On commit f08cdb5 it printed `code=147` (extracted core with the other blocks from schematics, tt), about half of the positive full-scale code of 280, as the halved X input should give. To run the tests, which build everything from source (the control logic, the CDAC netlist and the core's layout), run the known-answer tests of the measurement code and then `signoff run`, whole, on every configuration in `signoff/`:

    make check

The check fails when a configuration ends in anything but SIGNOFF PASS or SIGNOFF OPEN. CI runs `.ci/run`, which installs what it needs and calls `make check`. `make layout` alone writes the core's GDS to `build/layout/gilbert_core.gds`, and `make flow` takes the control logic through the OpenROAD flow into `build/flow` and prints its routing violations, slacks and power. The flow's `make lvs` fails as installed, so the logic has no LVS.

The model runs on its own in Icarus. model/model_tb.sv reads frames from a file, one a line as label, product sign, range and the differential X and Y in volts, and writes each frame's code:

    iverilog -g2012 -o build/model.vvp model/model_tb.sv model/dahcorr_model.sv rtl/dahcorr_ctrl.sv
    vvp -n build/model.vvp +stimulus=frames.txt +out=codes.txt

Its parameters default to the block benches' figures at tt in the whole run of commit ab805cc. The model bench passes the measured ones of each corner with `-Pmodel_tb.NAME=VALUE`, and the datasheet lists them. `make plots LABEL=...` remakes the datasheet's plots from a whole run in `build/signoff/dahcorr`.

## Layout of the project

| Path | Contents |
|---|---|
| `ip/` | One block a file: `gilbert_core` (the drawn devices and dividers), `gilbert_switch`, the level above them `gilbert`, `tail`, `cdac` (typed out by `tools/gen_cdac.tcl`), `preamp`, `latch`, the control wrapper `ctrl` and the channel `dahcorr` |
| `layout/` | The Magic script that draws the Gilbert core from the kit's generators |
| `rtl/` | Control logic in SystemVerilog and its d_cosim wrapper |
| `model/` | Real-number model of the channel and its frame harness |
| `flow/` | OpenROAD flow of the control logic: configuration, constraints and the script that reads its figures |
| `bench/` | ngspice decks, the noise, model, logic and layout-rule command benches, the Icarus benches, and the configuration of the crossing runs outside CI |
| `tcl/` | Measurement code of the post scripts and command benches, and the layout-rule measurements |
| `tools/` | The CDAC netlist generator and the datasheet's plot script |
| `tests/` | Known-answer tests of the measurement code, their inputs and the planted faults |
| `signoff/` | Sign-off configurations of the channel (`dahcorr.toml`) and of the drawn core (`gilbert_core.toml`), the copy of the locked limits and the pending list |
| `doc/` | Datasheet and its plots, design review, design failures, crossing runs and the layout picture with its script |

## Not met

Every row of the specification is built and met. The stretch noise row is missed at fast_hot (326 uV in the whole run of commit ab805cc), the wiring on each X floating gate is 115 to 116 fF on the extraction of the same design against the 50 fF planned, and the analog power at the split-supply crossing is 2.980 uW (crossing run of commit a1de244), above 2.5 uW, which the specification holds at typical only. The full-scale crossing run at slow_bcs stopped in ngspice with "timestep too small" and gave no figure. These stand on the pending list in `signoff/pending` with three findings about the kit's rule decks, and the crossing runs outside CI are in doc/crossings.md.
