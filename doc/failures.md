# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are from schematic simulation unless stated.

## Floating-gate reset too slow at slow_cold

The reset bench (`reset`, slow_cold) left the gates 46 mV from vgc after four clocks when they started 0.2 V away. The reset transmission gates were minimum size (0.3 um), and at 1.08 V with vgc at 0.55 V both halves sit near threshold, so the time constant on the 6 pF gate was about 1.4 us. The switches were widened to 1.5 um, which gives 0.33 mV at the end of reset in the same run.

## Noise over the limit at fast_hot

With both dividers at C1/CT = 0.2, the noise bench gave 404.6 uV at fast_hot against the 400 uV limit (tt: 271 uV). At 70 C the Y pair's tanh(ay) and the slope factor both fall, so the cell's transconductance was a third lower than at tt while the shot noise stayed. Y does not enter the X nonlinearity, so the Y dividers were raised to C1/CT = 0.28 (smaller C2, and a smaller shift capacitor to keep the 0.11 V level shift). The same bench then gave 356.3 uV at fast_hot.

## Preamplifier tail far above its 2 uA

The first preamplifier tail was four 10 um by 2 um devices on the tail mirror's gate node. That node is the gate of a self-cascoded pair (a wide 1 um device over a long 8 um one), so a single short device on it carries tens of microamperes. The preamplifier outputs sat near 0 V, the pair ran in strong inversion, and the 1 pF hold dropped 69 mV when the preamplifier was powered, so the whole-channel offset run read 511. The tail became copies of the mirror's output branch on the same node, which gave 2 uA and a hold step of 3.2 mV.

## Hold step at preamplifier power-up

With the tail fixed, the hold still fell 3.2 mV at power-up against 0.2 mV on the top plate, because the pair's gate charge rises when its channel forms and the hold is 15 times smaller than the top plate. That is about 6 LSB of offset. The pair was cut to 4 um by 1 um and the hold raised to 2 pF, which gave 0.68 mV on the hold and 0.09 mV on the top plate in a preamplifier-only run at tt, about 1.2 LSB. With the resistor loads that came next, the same run gives 0.85 mV and 0.11 mV, about 1.6 LSB.

## Preamplifier outputs collapse at slow_cold

Every correlation code at slow_cold was -512. At 1.08 V and 0 C, bal sits at 0.57 V, the triode PMOS loads saturated below 1 uA, and the cascoded tail copies had no room under the pair, so both outputs fell to 0.09 V and the latch always saw the same input. The loads became 300 kOhm rhigh resistors and the tail four single long devices in weak inversion, which need about 0.1 V. In a preamplifier and latch run with the top plate ramped slowly through the hold level, every trial then took the right sign down to inputs of 22 to 44 uV at slow_cold, tt and fast_hot.

## Operating point lost with the channel disabled

One offset sample of 30 (seed 12), and then the full-scale run at slow_cold, stopped with 'timestep too small' in the operating point after gmin and source stepping failed. With en low the tail is off, so bal, the top plate and the hold were held only by leakage, and the node voltages went to NaN. The cell now parks bal at avdd through a PMOS while en is low, which defines the node and matches the state that the settling frame starts from. Starting the transient without an operating point (uic) then failed at the first time point in 4 of 30 offset samples, because the supplies stepped onto uncharged nodes. The channel benches now ramp the supplies and references up from zero over 200 ns, so the operating point is the trivial one at zero and the channel powers up as it would on the board.

## Same-sign frames differ by 12 LSB at slow_cold

The full-scale run at slow_cold (`signoff sim`, schematic) gave a repeat error of 12 LSB, and the top plate's level at release moved by 19 mV from frame to frame. The CDAC's pull switch to vref was 1 um and 2 um, which is 15 to 50 kOhm at slow_cold between 0.45 and 0.6 V, so in one clock it could not bring the 15 pF top plate to vref from every code, and the next frame started from a level that depended on the last one. The generator now types out a 12 um and 24 um pull gate (under 6 kOhm there), a 4 um and 8 um tie gate, and a 2 um and 4 um pull gate for the hold. The same run then gave 0 LSB, and the whole run on commit 570645b gave 0 LSB at every corner.

## Integrator leak through the X devices

The top plate lost about a sixth of its charge over the window. With the gates held at their window levels and the top plate forced 150 mV either side of bal, the cell's output resistance was 3.6 MOhm at tt, 3.0 MOhm at slow_cold and 4.2 MOhm at fast_hot (operating points of the held cell in probe decks outside the project, schematic), which with the 14.5 pF top plate is a time constant of 45 to 60 us against the 20 us window. The X devices set it: at VDS = 0.35 V each drew about 1 nS of drain conductance per nA (197 nS for M4 at tt), from drain-induced barrier lowering, while M8 drew 6 nS. The same resistance turned every 10 mV of top-plate release error into about 7 LSB of offset.

Two cures were tried first in the same probe decks. Longer X devices at the same width (L from 2 to 6 um) cut M4's conductance only from 197 to 138 nS, far short of the factor of two that 100 us needs. NMOS cascodes on the X drains with an ideal gate bias of vgc + 0.1 avdd gave 30 to 45 MOhm at every corner. The cascodes then went into the cell with their gate on a switched-capacitor bias that draws no static current: the node vcas is reset to vgc with the floating gates and lifted by a fixed share of avdd when shift rises, so the X drains sit a fixed step above the X sources at every corner. To make room for the cascode at slow_cold, the PMOS mirror went from 4 um by 10 um to 12 um by 5 um, which lowers its VSG there from 0.50 to 0.42 V and leaves 0.28 V at fast_hot for the upward swing (it was widened again after the crossing runs, below). In the whole run of commit b64ec82, with the later changes below, the leak bench (`leak`, extracted core) reads a time constant of 1.95 to 2.68 ms over the corners.

## Full-scale code and headroom after the leak was cut

Without the leak the full-scale code rose to 331 LSB at tt and 349 LSB at slow_cold (fullscale, schematic), and the top plate swung 166 mV at slow_cold. With the first cascode lift (0.12 avdd) M4 and M6 kept only 82 mV (3.2 UT) at tt and 105 mV (3.6 UT) at fast_hot at the end of a full-scale window, because the X sources move by 35 mV with Y at full scale and the cascode's VGS moves with the output current. The CDAC unit was raised from 3.05 to 3.61 um, with its switches scaled to match, and a 127 fF trim beside the core's lift unit raised the lift to 0.16 avdd. That met the headroom row at the three corners of the sign-off (4.10 UT at slow_cold on the extracted core), but not at the crossings.

## Headroom at the crossings

The crossing runs of commit 1810326 (doc/crossings.md, extracted core) missed the headroom row in three places: 3.60 UT at ff, 1.08 V and 70 C, 3.96 UT at ss with best-case passives, and 3.35 UT at slow_cold with the input common mode at 0.6 V. The lift is a share of avdd, so it shrinks at the low supply while the X sources do not, and the input common mode lifts the X gates and sources through C1 while the cascode gate stays. At slow_cold the cascode also had little room under the lowest top plate, so a larger lift alone would have pushed it out of saturation. The PMOS mirror was widened to 24 um by 5 um (VSG at slow_cold about 22 mV lower), the CDAC unit was raised to 3.95 um (full scale near 200 LSB at tt, swing near 95 mV), and the trim went to 200 fF, a lift of about 0.185 avdd. The larger CDAC and its wider switches raised the analog power at tt from 1.96 to 2.21 uW (power, whole run of commit b64ec82). The crossing runs of b64ec82 then met the headroom row everywhere, with the least margin at slow_cold and 0.6 V of common mode (4.30 UT), and the whole run gave 5.05 UT at slow_cold.

## Noise bench stopped at two crossings

At ss, 1.32 V and 0 C, and at ff, 1.08 V and 70 C (crossing runs of commit b64ec82), the operating point of the held cell was not found by Newton or gmin stepping, and ngspice reached it by source stepping or by its transient ramp. The bench stopped on the first "failed" warning in the log, so both runs gave no figure. The bench now takes an operating point that one of ngspice's fallback searches reports found and fails only where no search completes, with the rule in `dahcorr::log_faults` and its tests. Both crossings then gave 217.6 and 343.0 uV, and the three corners of the sign-off gave the same figures as before to the last digit.

## Strobe overshoot on bare gates

In a tt frame the strobe net rang to 1.72 V and -0.29 V at every trial edge, because the kit's inverters drove bare gates with 100 ps edges and their own gate-drain capacitance kicked the output past the rails. Every control net between the logic and the blocks now carries a wire load estimated from its route length at 0.1 fF/um. In the same frame the strobe then stays between -0.13 and 1.37 V, the DAC bits between -0.12 and 1.34 V and the other nets within 0.1 V of the rails. What is left is the inverter's own kick on the 100 ps input edge, which charges only gates.

## Leak bench read half the conductance

The leak bench forced the top plate with a voltage source between top and bal, so the current that it measured came back into bal, the mirror diode, and the mirror's output followed it. It read about 98 MOhm at tt (whole run of commit b64ec82). The model bench forces the top plate from ground with the gates held at their window levels and read 49 MOhm at tt, and a transient of the same cell with the gates floating on 10 GOhm gave the same current steps. The leak bench now forces the top plate from ground with a behavioural source that follows bal, and reads 49 MOhm and a time constant of 1229 us at tt (`signoff sim` of the leak bench, extracted core). The row (at least 100 us) is still met, and the time constants of the entries above are about twice the true ones.

## Model bench without an operating point at slow_cold

The first model bench measured the window capacitance with the preamplifier on the top plate. At slow_cold (`signoff sim` of the model bench) every operating point of that deck failed in Newton, gmin and source stepping and came only from ngspice's transient ramp, and the log's broken warning lines stopped the bench. In the window the preamplifier is off, so its tail and its hold float, and the rhigh loads reported voltages beyond their model's range during the search. The preamplifier was taken off that deck, which leaves out a few tens of fF against 25 pF, and the deck then converged at all three corners. The DAC-step deck, which keeps the preamplifier with its hold tied to bal until the release, was not affected.

## First model fault caught at one corner only

The first slip planted for the model's own full-scale row drew the lower device of the tail's output branch 16 um long in place of 8 um. The upper device of the self-cascode took up part of the change, so the tail current fell only to 0.59 to 0.68 of ibias, and the row (at least 120 LSB) failed at fast_hot alone with 103 LSB (a fault check run on the work that became commit c97958c). The planted fault is now the C1b plate of the xn gate switched to xp, which cuts C1/CT of the X gates to a quarter and gives 51 LSB at tt (model, against 54 LSB on the transistors).

## Noise bench held the gates 33 to 46 mV high

The noise bench held the floating gates and vcas at their window levels through noiseless 10 GOhm resistors, and a few pA of leakage into each node left the operating point 33 to 46 mV above the transient's levels at fast_hot (gxp 0.586 V for 0.551 V). The cell's gain there was 0.53 against about 0.66 at the right point, so the window term read about 1.15 times high (288 against 252 uV at X). Moving each holding source by the error left at its node worked at the three corners of the sign-off with the first cascode lift, but with the lift from vref the correction steps at fast_hot sent the operating point into ngspice's transient ramp, which found another state (vcas at 0.43 V for 0.77 V). Each node now also has a 1e12 H inductor beside its 10 GOhm resistor, which holds its level exactly and is an open circuit above a few mHz. The window term is then within 0.6 uV of the one with the corrected sources, and the bench compares every held level with the transient's and stops above 1 mV (own row `noise_hold_levels`).

## Latch noise far above the conversion's budget

The first latch had a 2 um by 0.13 um clocked tail and a 2 um by 0.5 um pair at 0.37 V of I/gm with 3.3 fF on each drain, so its integration lasted 6.6 ps and its input noise was 2.2 mV rms at fast_hot. Through the preamp's gain of 3.9 and the top plate's 0.59 V/V that is 928 uV at X, and the whole conversion came to 1043 uV against 400 uV (noise bench on commit 437aa55). The latch now has a 0.5 um by 6 um limiter in series with its clocked switch, which holds 2.7 to 6.6 uA a side, a 3 um by 0.3 um pair (I/gm 39 to 59 mV) and 24 fF on each drain, so the integration lasts 2 to 7 ns and the input noise is 0.16 to 0.27 mV. A larger pair was not possible, because after a decision the pair's gate charge is drawn from the preamp's outputs and pushed the preamp's pair into triode at fast_hot. An rhigh limiter was tried first and spread the current six times over the corners, which put I/gm at 81 mV at fast_hot.

## Noise counted twice in the first comparator decks

The first latch deck drove the latch from the live preamp, so the preamp's whole output noise, flicker included, entered the latch's drain currents and was counted again in the latch term (0.79 mV at the latch input at fast_hot against 0.27 mV). The latch's inputs now come from noiseless sources at the preamp's output level. The preamp's .noise also ran with the hold tied to bal, so the tie switch added the hold's kT/C to the preamp term, which the bench counts on its own. The noise bench now runs the preamp with the hold released and kept at bal by a noiseless 1 GOhm. The model bench keeps the hold tied, because its comparator noise is meant to include the hold's kT/C.

## Conversion noise over 400 uV with the new latch

With the new latch the whole conversion still came to 486 uV at fast_hot (noise bench on the work of commit 9f7e1eb before its preamp change), with the preamp's 329 uV at X the largest term. Two attempts were recorded, each on the noise bench at fast_hot. First, the preamp's output capacitors went from 50 to 87 fF, which puts its time constant at 29 ns at slow_cold, and the hold from 2 to 4 pF, which gave 441 uV (commit 9f7e1eb). Second, the CDAC unit went from 3.95 to 3.3 um, which cuts the top plate from 22.7 to 16.1 pF at fast_hot and raises the gain from X to the top plate from 0.59 to 0.83 V/V, so every comparator term falls by that factor. With the cascode lift from vref it gave 389 uV (commit 641d20e). The full-scale codes rose to 245 to 298 LSB and the top plate's swing to 118 to 141 mV, and the headroom stayed at 4.32 UT or more at the three corners of the sign-off (fullscale, slow_cold and fast_hot, on the same work).

## Full-scale crossing stopped at slow_bcs

The full-scale crossing run at ss, 1.08 V, 0 C with best-case passives (commit a1de244) stopped in ngspice with "timestep too small" at 157.5 us, 7 ns into a latch decision, and ran through when its print step, and so ngspice's largest step, was 9 or 11 ns. The strobe's edge left the latch's 5 fF regenerating nodes 80 mV above avdd, kicked there by the reset switches' channel charge and the clock's coupling, and they floated there with the PMOS pair reversed until the pair's drains had fallen far enough for the cross-coupled NMOS to conduct. From that point their loop gain grows e-fold in about 0.2 ns, but ngspice, having followed the linear fall of the drains, took steps of about 1 ns across it. When the Newton iteration failed in such a step, the solution became NaN, because the kit's transistors (PSP through OSDI) limit no voltage and ngspice restarts a shortened step from the failed iterate, so every shorter step failed as well. Which decision met such a step depended on the step sequence, which is why the print step decided whether the run ended.

A comparator deck outside the project reproduced it: the tail, preamp and latch at slow_bcs with the kit's strobe inverter, one decision every 100 ns with the top plate stepped up to 2 mV either side of the hold, 300 decisions a run at largest steps of 4 to 12 ns. With the bare latch 12 of 20 runs stopped, about once in 320 decisions, each inside a decision and the ones we examined at the onset of a regeneration. Each regenerating node now has a 20 fF MIM capacitor, which holds the kick near 15 mV and slows the onset, and the same runs stopped in 2 of 20, about once in 2800 decisions. A decision at slow_bcs takes 1 to 3 ns longer, far inside the 250 ns of a trial. A copy of a1de244 with the capacitors ran the crossing through all eight frames at the 10 ns print step (doc/crossings.md), and the frame bench at tt gives the same code, 152, with 14000 time points against 13986 (`signoff sim` of the frame bench on commit dd5b9a3 and with the capacitors of commit 9393480, the same change). Three other changes did not lower the rate: the clocked tail switch above the long limiter, which removes a 0.7 V kick on the pair's common source, and a strobe buffer with 1 ns edges (4 of 14 runs each against 4 of 14 bare, in the same deck with one decision every 500 ns), and capacitors on the stacked nodes of the SR latch (5 of 10). A charge tolerance (chgtol) of 1 fC in place of 10 fC stopped 1 run in 10, but it made the frame bench at tt 47% slower.

## Chopped residue twice the plan's figure

With the X pairs at 24/2 um, the chopped code with X at zero and Y at the low-range peak read -11 to 9 LSB over the 8 mismatch samples at tt, a sigma of 6.5 LSB, so its mean and 3 sigma came to 20.1 LSB against 12 (`signoff sim` of the chop_offset bench at tt, extracted core). The plan had put this residue at about 2.8 LSB sigma. What a chopped pair keeps is the sum of the two X pairs' offsets times tanh(ay). Each X device had 0.56 mV of threshold sigma at its floating gate, which through a C1/CT of 0.2 acts as 2.8 mV at X, and with tanh(ay) at 0.55 that is about 5.7 LSB sigma, twice the plan's figure. The same bench on the schematic with the X devices at 48/4 um gave each sample's residue about halved (0, -1, -1, -2, -2, 3, 3, 0 LSB against 0, -1, -1, -3, -4, 6, 6, 0 LSB at 24/2 um), which confirmed the cause. The drawn X pairs are now 48/4 um, the same W/L, so VGS and the headroom stay, with two C2 units fewer on each X gate to hold C1/CT near 0.2. On the extracted core the chopped code reads -4 to 3 LSB, a sigma of 2.4 LSB, and the row is met (`signoff sim` of chop_offset at tt on the work of commit a7b3d0c).

## Faster channel decks stopped in ngspice

With the chop benches the channel's frames in CI grew by about a third, and two ways to make each frame cheaper were tried on the channel decks. Both cost robustness and were dropped, so the decks keep ngspice's time-step control with a 10 ns print step. The CI time was cut instead by moving the zero-input frame into the over-range bench and by running no trials in the settling frame, whose result is never used, which cut the frame bench at tt from 111 to 84 s with the same code. First, `set xtrtol=7` in place of the trtol of 1 that ngspice sets for any circuit with an XSPICE device, which cut a frame's wall time by about 30% and left the code of the frame bench at tt unchanged, stopped with "timestep too small" at a latch decision in 2 of the 8 chop_offset samples at tt (`signoff sim` on the work of commit a7b3d0c). Second, a largest step of 20 ns in place of 10 ns cut a frame by 12% (98 s against 111 s for the frame bench at tt, alone on the machine) and gave the same codes in the chop_offset samples and the tt sequence of zero, over-range and chopped frames, but in the whole CI run of commit 3283931 the model bench's transistor frames at slow_cold stopped with "timestep too small" in the settling frame's trials, at node ib.

## Model 9% below the transistors at fast_hot

After the X pairs grew to 48/4 um, the model's low-range full-scale code at fast_hot was 230 LSB against 252 and -253 LSB on the transistors, 9.1% apart against the 5% of the model row (whole CI run of commit c04a57b; it was met at tt and slow_cold). The model bench measured C1/CT of the X gates in the low range as 0.182 at fast_hot, where the core's own row reads 0.203. Its divider deck held the floating gates at their window levels through noiseless 10 GOhm resistors alone, which the noise bench had given up for the same reason: a few pA of leakage at 70 C moved the gates off their levels, and the four times larger X gates, whose capacitance is much of CT, then gave another divider. The divider deck now holds the gates as the noise bench does, with a 1e12 H inductor beside each resistor, and reads 0.2031 at fast_hot, with the model at 253 LSB, 0.40% from the transistors (`signoff sim` of the model bench at each corner on the work after commit c04a57b; tt and slow_cold moved by less than 0.001 in C1/CT).

## Drawn CDAC's bit weights off binary through its tracks

The array was first drawn as planned, with Metal4 bottom-plate tracks along the columns under the plates and the top plate's TopMetal1 straps along the rows over the MIMs only, so that no strap lies over a gap that a track crosses. Its extraction put the 512 carry 0.80 LSB off and the INL at 0.61 LSB (weights computed from the coupling capacitors of `signoff extract`, before the array's bench existed). Magic counts fringe capacitance from a strap's edge onto lower metal up to 8 um to the side, so every track took coupling to top in each row gap that it crossed, and a bit's coupling grew with the length of its tracks rather than with its units: 0.45 fF a unit on bit 9, whose tracks serve 16 units each, against 0.61 fF on the one-unit tracks of bits 1 to 4 and 0.71 fF on bit 0. Tracks in Metal3 alone brought the carry to 0.58 LSB. A Metal4 shield on avss over the tracks in every row gap, opened only around each unit's own via, brought it to 0.18 LSB, and the rest came from units beside the dummy ring, whose straps are on avss: bit 8 had 19% of its units on the edge against 12% for the array. The slot maps of the columns now differ in their end slots, so every bit has its share of edge units, the shield is a mesh that also covers the column gaps and a plane over the tracks' run to the buses, and the one-unit tracks lie innermost. The greatest carry DNL is then -0.017 LSB and the INL 0.019 LSB at every corner (`signoff run signoff/cdac_array.toml` on the work of commit 098015a). The planted fault `cdac_array_without_shield` takes the shield away again and fails the DNL row.

## Planted CDAC unit caught by LVS

The planned fault for the array joins one unit of bit 9 to bit 8's track, which leaves each group within 1% of its area and was meant to pass LVS. The sign-off's LVS compares a capacitor array unit by unit, so the moved unit fails it before any bench runs. The fault is kept, and it is listed as caught by LVS. The DNL row's own fault is the missing shield, which LVS cannot see, and the post script's known-answer tests hold a moved unit at about -2 LSB on the 512 carry.

## TopMetal1 notches beside the top plate's vias

With the row straps at the 1.64 um minimum width, each 2 um TopMetal1 pad of a TopVia2 onto the spine left notches of 0.18 um, and the kit's KLayout deck reported TM1.b at all 128 of them. The straps are now 2 um wide, the pad's width, and the deck finds no error.

## CDAC switches too small for the drawn bottom nets

The extraction adds to each bottom net its capacitance to the other bottom nets and to the shield: 2.95 pF on bit 9, 2.02 pF on bit 8 and 1.82 pF on bit 7, where the schematic's wire estimates were 128, 64 and 32 fF. With the switches as they were, the time constants of bits 9 and 8 grow by about 60% and those of bits 4 to 7 two to three times, which would leave bit 5 at about 130 ns against the 30 ns that 8.3 time constants in 250 ns allow at slow_cold. `tools/gen_cdac.tcl` now sizes each switch for the group's units in series with the rest of the top plate plus a budget for its bottom net, about 10% above the extraction, at the MSB's old 0.688 pF a um. The MSB switch grew from 6.7 to 11.2 um, and the top plate at each strobe sits 0.004 LSB from its settled level at slow_cold (`signoff sim` of the full-scale bench at slow_cold on the work of commit 098015a).
