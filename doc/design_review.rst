Design review
=============

The plan was reviewed before design work by reading and hand calculation, and
each finding below came with a worked failing case. A second reading of the
plan added case S1. The table keeps the failing case, its severity, what was
done about it and the test or run that covers it. Rows of our own are in
``signoff/dahcorr.toml``; rows of the specification are in its limits file.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - During reset the top plate, hold and bal are one node pulled down only
       by the 500 nA tail. After enable it starts near avdd, so the first
       window starts with M8 almost out of saturation and reads about a third
       low, and same-sign frames in a row drift by charge left behind.
     - serious
     - At k = 60 the top plate and hold are pulled to vref for one clock and
       then tied to bal, so the mirror diodes bring them to the same level in
       every frame. The first frame after en rises asserts no valid.
     - ``fullscale`` puts the first valid code right after enable and two
       same-sign frames after each other; own row ``fullscale_repeat``.
   * - R2
     - The control logic had no reset, so in a four-state simulation the
       counter, code and valid never leave X, and in silicon valid can pulse
       with a random code after power-up.
     - serious
     - en low clears the counter, SAR register, code, valid and the sampled
       range on the next clock edge (``rtl/dahcorr_ctrl.sv``). Every channel
       bench starts with en low.
     - ``logic_reset`` row: the Icarus reset test starts every register
       unknown, holds en low for one clock and finds no unknown output (whole
       run of commit c97958c). ``logic_bench`` also clears en for one clock
       mid-frame and checks every output on the next edge.
   * - R3
     - An NMOS-only reset switch to vgc is in subthreshold at slow_cold, so
       gates started 0.2 V off need tens of frames to settle and switch
       mismatch leaves a large offset, which an operating point hides.
     - serious
     - Every analog switch is a transmission gate. The gate reset switches are
       1.5 um wide (see ``doc/failures.md``).
     - Own row ``gate_reset`` at every corner; planted fault
       ``tests/faults/nmos_reset_switch.patch`` must fail it.
   * - R4
     - Upward headroom was not budgeted. M8 leaves saturation at VSG - 4 UT
       above bal, which at fast_hot left little room over a full-scale swing.
     - serious
     - Both directions are budgeted, and M7 and M8 are long (4 um by 10 um) to
       keep VSG up at fast_hot.
     - ``fullscale`` and ``linearity`` print the top-plate swing and M8's VSD
       at the end of the window at every corner.
   * - R5
     - Make-before-break steering at k = 48 shares the signal with bal and,
       for a negative product, drives the diodes hard during the overlap, a
       sign-dependent loss of about 3%.
     - moderate
     - Both steering edges break before make, from NOR gates with slow
       inverters in the cell.
     - ``correlation_gain`` and the full-scale rows; ``model_agreement``, within
       1.9% at every corner in the whole run of commit c97958c.
   * - R6
     - With C1/CT = 0.22 the tanh alone at slow_cold gave about 2.3%, so the
       nonlinearity sum passed 3%.
     - moderate
     - The X dividers are at C1/CT = 0.20 with Cu kept near 14 fF.
     - ``nonlinearity`` row at every corner.
   * - R7
     - The noise estimate left out the bcs capacitor corner at fast_hot, and
       the stretch figure passed 300 uV.
     - moderate
     - The estimate takes the corner's capacitances. The Y dividers were later
       raised to C1/CT = 0.28 for more transconductance (see
       ``doc/failures.md``).
     - ``noise`` and ``noise_stretch`` rows at every corner.
   * - R8
     - The CPU budget counted far fewer frames than the benches need, and 30
       offset samples in one process would take half an hour alone.
     - moderate
     - Every offset sample is its own run. The frame time is printed, and the
       budget is recounted under S1.
     - ``fullscale.seconds_per_frame``; the CI wall time in the README.
   * - R9
     - With avdd at 1.32 V and dvdd at 1.08 V, PMOS switch gates driven from
       dvdd sit just above a high top plate and leak a sign-dependent current.
     - moderate
     - Every analog switch gate is driven by inverters on avdd inside its
       block.
     - A crossing run with dvdd at 1.08 V and avdd at 1.32 V at fast and 70 C,
       outside CI (``doc/crossings.md``, corner ``split_supply``).
   * - S1
     - A bench that reads only the first frame after en rises reads the
       settling frame. The tail has had 3.5 us to pull the 17 pF node down
       from avdd, M8 starts with little VSD, and the code can hide a real
       offset of the other sign.
     - serious
     - Every whole-channel bench starts with one unmeasured settling frame and
       reads codes only where valid is high; the code reader fails on a frame
       with valid low. An offset sample is two frames, and CI now runs about
       123 whole-channel frames (27 full-scale, 60 offset, 12 correlation,
       3 power, 15 over-range, 6 zero-input) and 33 linearity windows.
     - ``offset``, ``frame``, ``fullscale`` and ``correlation``; the
       valid-low cases of the post-script tests (``fullscale.valid_low``).

Review of the first landing and of the drawn core
-------------------------------------------------

The first landed channel was read as a netlist and run for two frames with its
inner nodes written out, and the plan for the drawn core was read by hand.
Cases L1 to L5 came from that reading.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - L1
     - The integrator leaked. The X devices' drain conductance left about
       3.5 MOhm at the output, a 50 to 60 us time constant on the 14.5 pF top
       plate against the 20 us window, so about a sixth of the charge was lost,
       depending on corner and level, and every 10 mV of release error on the
       top plate became about 7 LSB of offset.
     - serious
     - NMOS cascodes M9 and M10 on the X drains, with their gate on a
       switched-capacitor bias (reset to vgc, lifted when shift rises, by
       0.185 avdd at first and by 0.22 V from vref since T3), a wider PMOS mirror and a larger CDAC unit to make room
       for them. Longer X devices were tried first and cut the conductance by
       only 30% (``doc/failures.md``).
     - Own rows ``leak`` (time constant at least 100 us), ``zero_code``
       (inputs at zero within 5 LSB) and ``headroom`` (VDS of M4, M6 and M8 at
       least 4 UT at the end of every full-scale window), at every corner, and
       the headroom at the crossings in ``doc/crossings.md``.
   * - L2
     - The kit's inverters in the control wrapper drove bare gates, so the
       strobe rang to 1.72 V and -0.29 V at every trial edge, and the switching
       edges were not those of a routed net.
     - moderate
     - Every control net between the logic and the blocks carries a wire load
       estimated from its route length in ``ip/dahcorr.spice``. In a tt frame
       the strobe then stays between -0.13 and 1.37 V. The rest is the
       inverter's own kick on a 100 ps input edge, which reaches only gates.
     - Every whole-channel bench; one frame written out with every control
       net's extremes (``doc/failures.md``).
   * - L3
     - Splitting the cell breaks every bench that names ``gilbert``, and a
       command bench that includes ``ip/`` next to the signed-off netlist gets
       a second ``gilbert_core``, which ngspice ignores with only a warning.
     - serious
     - The noise bench instantiates ``gilbert_core`` and ``gilbert_switch``
       from the signed-off netlist, lists both as its cells, includes nothing
       from ``ip/`` and fails on "redefinition" in a log. The planted gate
       reset fault patches ``ip/gilbert_switch.spice``.
     - ``noise`` at every corner on the extracted core; the fault entry of
       ``signoff/dahcorr.toml``.
   * - L4
     - A checkerboard of single units cannot be wired at the generator's pitch
       and couples the X gates by about 50 fF, which a probe on one gate
       counts only once. Via4 must keep 0.81 um from a MIM, which the kit's
       KLayout deck does not check.
     - moderate
     - Units of one gate in column strips with their own straps, the gate
       buses in a channel between the two halves of the array, a Metal5 tab
       for every Via4. The noise bench and the core bench drive the X gates in
       antiphase. The wiring on each X gate is 115 to 116 fF (extraction in
       the whole run of commit c97958c), not the 50 fF planned, but gxp and
       gxn agree within 1 fF, and this figure stays on the pending list.
     - Own rows ``c1_ct_x``, ``gate_mismatch_ff`` and ``via4_mim_space`` in
       ``signoff/gilbert_core.toml``; ``noise.c1_ct``.
   * - L5
     - The budgets took a slope factor of 0.7 and an ideal integrator, so a
       model built from the tail current, C1/CT and the slope factor alone
       would read 16 to 20% high.
     - moderate
     - With the cascodes the leak is a 0.98 to 1.34 ms time constant over the
       corners (whole run of commit c97958c), so it costs about 1% of the
       charge. The model bench measures the tail current, the slope factors of
       both pairs, C1/CT of both ranges, the output resistance on both sides
       of bal and the capacitance of the top plate in the window from block
       benches at each corner, and the model then reads within 1.9% of the
       transistors' full-scale code.
     - ``model_agreement`` at every corner; ``leak`` prints ``ro_up_meg``,
       ``ro_down_meg`` and ``ctop_pf``; the planted fault
       ``tests/faults/c1b_plate_on_xp.patch`` moves the model's C1/CT and
       must fail ``model_full_scale``.

Review of the finished channel and of the noise plan
----------------------------------------------------

The finished channel was run whole on a clean clone and at cases it had not
been tuned on, and read as a netlist, which gave cases T1 to T5. The plan's
noise budget and the levers for it, and its chop mode, were then read by hand,
which gave P1 to P5.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - T1
     - The noise row counts the cell over the window and the X gates' reset
       only, as the specification defines it. A conversion also carries the
       preamp, the hold, the latch and the top plate's release, and the
       comparator alone was 0.2 mV on the top plate at fast_hot, so the noise
       of a conversion at X was well above 400 uV.
     - serious
     - ``noise_uv`` stays as defined. The noise bench adds an own row on the
       whole conversion except quantization and prints every term referred
       to X: the cell over the window, the X gates' reset, the preamp (its
       .noise with the latch as load, with the hold released), the hold's
       kT/C, the latch's integration phase (labelled an estimate) and the
       top plate's kT/C at its release. Top-plate terms are referred to X by
       gm tau (1 - exp(-T/tau)) / C, with gm the cell's short-circuit
       transconductance, tau from its output conductance and C the top
       plate's capacitance with the CDAC, all measured in the bench. The
       first whole-conversion figure was 1043 uV at fast_hot.
     - Own row ``conversion_noise`` (at most 400 uV) at every corner; the
       known-answer tests of ``ktc_voltage``, ``integrator_gain``,
       ``latch_noise`` and ``level_error``.
   * - T2
     - The held operating point of the noise bench sat 33 to 46 mV above the
       transient's levels at fast_hot, from a few pA into each 10 GOhm hold,
       so the gain was 0.53 against about 0.66 and the window term read high.
     - moderate
     - Each held node also has a 1e12 H inductor, which holds its DC level
       exactly, while the 10 GOhm resistor remains the hold above a few mHz.
       Correcting the holding sources by the error alone diverged at
       fast_hot (``doc/failures.md``). The bench compares every held level
       with the transient's and fails above 1 mV. The window term at
       fast_hot went from 288 to 252 uV.
     - The noise bench's own stop above 1 mV at every corner, and the
       known-answer tests of ``level_error``. The own row
       ``noise_hold_levels`` that first stood here read zero by construction
       and was removed (A2 below).
   * - T3
     - The cascode lift was 0.185 avdd, so at ff, 1.08 V, 70 C with the input
       common mode at 0.6 V, M6 kept about 3.75 UT.
     - moderate
     - The lift plate swings from avss to vref through a transmission gate,
       and a 1.47 pF trim beside the core's lift unit makes the lift 0.44 of
       that swing, 0.22 V at every supply. The full-scale deck at 0.6 V of
       common mode runs at fast_hot_low with the other crossings.
     - ``headroom`` at every corner; fs_cm60 at fast_hot_low in
       ``bench/crossings.toml`` and ``doc/crossings.md``.
   * - T4
     - power.spice left vgc out of its total and credited the vref source's
       sinking against it.
     - minor
     - Each host source counts with the average power that it delivers, and
       a source that sinks on average counts as zero. avdd, vref, vgc and the
       bias at avdd are all in the total.
     - ``power`` row at tt.
   * - T5
     - The pending row on the kit deck's wide-metal spacing gave two 1 um
       Metal2 lines 0.2 um apart as a miss, but the deck reports M2.b there.
       The three findings were also not marked as misses of the DRC that the
       sign-off runs.
     - minor
     - The example is two lines 0.22 um apart, which pass the deck, and the
       three reasons start with 'tool:'.
     - ``signoff/pending``.
   * - P1
     - The StrongARM latch had a strongly driven clocked tail and a 2 by
       0.5 um pair at 0.37 V of I/gm with about 3 fF on each drain, so its
       integration-phase noise was about 2 mV at its input at 70 C, 930 uV at
       X. No lever on the preamp, hold or gain could reach the budget while
       it stayed.
     - serious
     - A 0.5 by 6 um limiter in series with the clocked switch holds the pair
       at 2.7 to 6.6 uA a side, the pair is 3 by 0.3 um at 39 to 59 mV of
       I/gm, and 24 fF sits on each drain. The input noise is 0.16 to
       0.27 mV. The kickback no longer pushes the preamp's pair into triode
       at fast_hot, and the larger pair that the plan asked for was not
       possible for the same reason.
     - ``conversion_noise``, which prints the latch term, its integration
       time, drain capacitance and I/gm; the model bench's comparator offset
       and noise (``model.cmp_offset``, ``model.cmp_noise``), which now
       include the latch.
   * - P2
     - Cutting the preamp's bandwidth for noise can break the SAR's settling,
       since the MSB group settles through its vref switch, and no row would
       see a decision on an unsettled residue.
     - serious
     - The preamp's output capacitors were raised only to 87 fF, a time
       constant of 29 ns at slow_cold. The full-scale bench measures the top
       plate and the preamp's output at each of its 80 strobes against their
       levels just before the next DAC move, the preamp's referred to its
       input by a gain fitted in the same frames, both in LSB measured from
       the frames' own DAC steps.
     - Own rows ``settle_top`` and ``settle_preamp`` (each at most 0.5 LSB)
       at every corner.
   * - P3
     - With both inputs at zero a swapped frame is the same circuit state as
       a normal one, so a chopped pair reads zero whatever the swap does and
       a chopped offset row there cannot fail.
     - serious
     - The chopped residue is measured with X at zero and Y at the low-range
       peak under mismatch, where the sum of the two X pairs' offsets times
       tanh(ay) follows Y and stays. The swap switches' injection is measured
       with X at the peak and Y at zero, where any charge that the swap moves
       onto a Y gate shows as a code. The first measurement of the residue
       read twice the plan's figure, and the X pairs grew from 24/2 to 48/4 um
       (``doc/failures.md``).
     - Own rows ``chop_offset`` (8 mismatch samples at tt, mean and 3 sigma
       within 12 LSB) and ``chop_injection`` (within 1 LSB at every corner),
       with ``chop_full_scale_min``, ``chop_full_scale_max`` and ``chop_sum``
       on the chopped pairs at ++ and +-.
   * - P4
     - A range change inside a chopped pair: a high-range frame giving 14 and
       a low-range swapped frame giving 197 were paired, and valid came with
       106.
     - serious
     - Two frames pair only with opposite swap states, the same sampled range
       and chop mode in both (or the normal frame just before chop rose), and
       never with the settling frame. A range change, en falling and chop
       falling start the pairing again, and valid is high only for a paired
       frame.
     - ``logic_bench``: the Icarus bench keeps its own record of the previous
       frame and checks valid and code at every frame of chop rising, held and
       falling, chop changing every frame, en falling mid-pair and a range
       change mid-pair. The planted fault
       ``tests/faults/chop_pair_across_range.patch`` pairs across a range
       change and fails it.
   * - P5
     - The SAR is a floor quantizer, so the normal and the negated swapped
       result of one input differ by one step and their sum is odd almost
       everywhere. A mean rounded to even leaves the odd codes half as wide or
       missing.
     - moderate
     - The code is the floor of the mean, the sum of the two 11-bit results
       shifted right by one, which for a constant input is the floor of the
       window result, the plain code.
     - ``logic_bench``: 128 levels of two frames in both ranges and both
       signs of the product, placed so that odd and even codes and codes
       0.04 LSB from a step occur, against that closed form; the extremes
       (-512 negated to +512, pairs giving 511 and -512).

Review of the noise landing and of the drawn-block plan
-------------------------------------------------------

The channel with the whole conversion's noise counted was run whole on a clean
clone and its full-scale crossing at slow_bcs was run again, which gave A1 to
A3. The plan for the drawn CDAC array and comparator was read against the
netlists and the kit, which gave D1 to D6; D3 and D4 concern the comparator,
which is still drawn from its schematic, and stand with it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - A1
     - The full-scale crossing at slow_bcs stops in ngspice with "timestep
       too small" inside a latch decision of the fourth frame, and runs with
       a print step of 9 or 11 ns, so whether the crossing gives a figure
       depends on a print step.
     - moderate
     - The latch's bare regenerating nodes, about 5 fF each, sat some
       80 mV above avdd through the integration from the reset switches'
       charge and the clock edge, and regeneration then set in within one
       1 ns step, where a failed Newton iteration left the kit's
       transistors at NaN. A 20 fF cap_cmim on each holds the kick near
       15 mV and slows that onset; the deck keeps its 10 ns print step
       (``doc/failures.md``). A comparator deck at slow_bcs still stops
       about once in 2,800 decisions, against once in 320 before.
     - fullscale at slow_bcs in ``bench/crossings.toml``: a copy of the
       failing commit with the capacitors runs to its end, and so does the
       present design (356 to 363 LSB, 4.32 UT, every row met, schematic
       CDAC), recorded in ``doc/crossings.md``; not run with the drawn
       array.
   * - A2
     - The own row ``noise_hold_levels`` reads zero by construction, since
       an inductor beside each hold fixes its DC level, so it cannot fail.
     - minor
     - The row is removed. The noise bench keeps its stop above 1 mV and
       still prints ``hold_error_mv``.
     - The noise bench's stop; the known-answer tests of ``level_error``.
   * - A3
     - Conversion noise (388.7 uV against 400) and headroom (4.32 UT against
       4) have little margin at fast_hot, and the drawn blocks' wiring can
       use up either.
     - moderate
     - Both rows were run at every corner with the extracted array. At
       fast_hot the conversion noise is 378.6 uV (21.4 uV
       left) and the headroom 4.37 UT (0.37 UT left);
       the README gives the run. The comparator's wiring is not yet in them.
     - ``conversion_noise`` and ``headroom`` at every corner, extracted core
       and array.
   * - D1
     - Bottom-plate tracks and top-plate straps along the same rows put
       every track under a strap at each gap in its row, and the 512 carry
       0.3 LSB off.
     - serious
     - Tracks along the columns and straps along the rows over the MIMs
       only, as planned, still left the 512 carry 0.8 LSB off in the
       extraction, because Magic counts fringe from each strap's edge onto a
       track in every row gap that it crosses, up to 8 um to the side. The
       tracks are now Metal3 under a Metal4 mesh on avss over the row and
       column gaps, opened only at each unit's own via, and the units beside
       the dummy ring are shared among the bits in proportion
       (``doc/failures.md``). The layout script fails when bottom-net metal
       lies under a top strap with no Metal5 between, and the array's bench
       prints each bit's capacitance to top outside its units, 0.435 fF a
       unit on bit 9 and 0.43 to 0.47 fF on the others.
     - Rows ``dnl_carry`` and ``inl`` of ``signoff/cdac_array.toml`` at every
       corner (at most 0.017 and 0.019 LSB); ``dnl_carry_mismatch`` over 30
       samples (0.34 LSB); the planted fault
       ``cdac_array_without_shield.patch``, which fails ``dnl_carry``.
   * - D2
     - The bottom-plate switches were sized for the schematic's wire
       estimates, and the drawn array adds 1.4 to 2.7 pF to a bottom net.
     - serious
     - The array's bench prints each bottom net's capacitance to everything
       but top (2.95 pF on bit 9, 2.02 pF on bit 8). ``tools/gen_cdac.tcl``
       holds a budget about 10% above each and sizes each switch for its
       switched load plus that budget at the MSB's old ratio, and prints the
       budget beside the sizes in ``ip/cdac_switch.spice``. The tracks keep
       0.36 um between them, as far apart as six tracks under a 4.5 um plate
       allow.
     - ``settle_top`` at every corner with the extracted array
       (0.004 LSB at slow_cold).
   * - D5
     - A TopMetal1 strap cannot leave the array between two dummies (TM1.b,
       MIM.e).
     - moderate
     - Each row's strap carries a TopVia2 onto a TopMetal2 spine over the
       centre column gap, and the spine leaves the array to the north over
       the dummy ring. The straps are 2 um wide so that the via pads leave no
       notch. The top plate's capacitance to avss outside the units,
       spine included, is 207 fF in the array's bench.
     - KLayout DRC of the array; ``top_avss_outside_ff``.
   * - D6
     - Two drawn blocks with a slower frame and their DRC, LVS and
       extraction push CI past 30 minutes.
     - moderate
     - The array's whole sign-off takes about 21 s and runs beside the
       channel's, since ``make signoff`` now starts every configuration at
       once. The frame bench at tt took 84 s with the schematic CDAC and 95 s with the extracted array, the two run at once on the same machine, and the clean-clone CI of commit 9393480 took 1518 s.
     - CI wall time on a clean clone, in the README.
