// Frame, code, chop and enable checks of the control logic inside the channel model

`timescale 1ns / 1ps

module logic_tb;

  // Model parameters and supplies of this bench, passed to the model and used for the expected codes
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE = 1.602176634e-19;
  localparam real TEMP_C = 27.0;
  localparam real TAIL_GAIN = 1.0;
  localparam real KAPPA_X = 0.78;
  localparam real KAPPA_Y = 0.78;
  localparam real C1_CT_X_LOW = 0.201;
  localparam real C1_CT_X_HIGH = 0.050;
  localparam real C1_CT_Y_LOW = 0.280;
  localparam real C1_CT_Y_HIGH = 0.070;
  localparam real C_WINDOW = 14.6e-12;
  localparam real R_OUT_UP = 170e6;
  localparam real R_OUT_DOWN = 170e6;
  localparam real LSB_PER_VREF = 9.0e-4;
  localparam real CMP_NOISE = 50e-6;
  localparam real IBIAS = 500e-9;
  localparam real VREF = 0.5;
  localparam real VCM = 0.5;
  localparam real VDD = 1.2;
  localparam real WINDOW = 40 * 500e-9;

  // Code tolerance
  // The SAR truncates, so a code is accepted between the noiseless codes 0.4 LSB either side of
  // the ideal window result. The comparator noise is 0.11 LSB rms, so 0.4 LSB is 3.6 sigma, and a
  // code well inside a step must be exact, which still shows a stuck or lost bit 0.
  localparam real MARGIN_LSB = 0.4;

  // Window result against the closed form: 0.1% and 0.05 LSB
  localparam real WINDOW_REL = 1e-3;
  localparam real WINDOW_ABS = 0.05;

  // Chop sweep
  // Two frames a level, at window results of 11 n plus a fraction in LSB, for each range and sign
  // of the product. The step is odd, so the codes alternate between odd and even, and the
  // fractions put some levels 0.04 LSB from a step and the others where the code must be exact.
  // Y is at the range's full scale, negative at every third level, and X is solved for the level.
  localparam int LEVELS = 32;
  localparam real LEVEL_STEP = 11.0;
  localparam real X_SEARCH = 1.0;
  real fractions[5] = '{0.5, 0.04, 0.96, 0.45, 0.55};
  real full_scale[2] = '{0.15, 0.6};

  localparam logic [9:0] MIDSCALE = 10'b10_0000_0000;
  localparam time FRAME_NS = 32_000;
  localparam time LIMIT_NS = 16_000_000;

  real xp = VCM, xn = VCM, yp = VCM, yn = VCM;
  logic clk = 1'b0, en = 1'b0, range_hi = 1'b0, chop = 1'b0;
  logic [9:0] code;
  logic valid;

  dahcorr_model #(
      .TAIL_GAIN(TAIL_GAIN), .KAPPA_X(KAPPA_X), .KAPPA_Y(KAPPA_Y),
      .C1_CT_X_LOW(C1_CT_X_LOW), .C1_CT_X_HIGH(C1_CT_X_HIGH),
      .C1_CT_Y_LOW(C1_CT_Y_LOW), .C1_CT_Y_HIGH(C1_CT_Y_HIGH), .I_OFFSET(0.0),
      .C_WINDOW(C_WINDOW), .R_OUT_UP(R_OUT_UP), .R_OUT_DOWN(R_OUT_DOWN),
      .LSB_PER_VREF(LSB_PER_VREF), .CMP_OFFSET(0.0), .CMP_NOISE(CMP_NOISE), .TEMP_C(TEMP_C)
  ) model (
      .xp(xp), .xn(xn), .yp(yp), .yn(yn), .ibias(IBIAS), .vgc(0.55), .vref(VREF),
      .clk(clk), .en(en), .range(range_hi), .chop(chop), .code(code), .valid(valid),
      .avdd(VDD), .avss(0.0), .dvdd(VDD), .dvss(0.0)
  );

  // Clock and enable as in model/model_tb.sv
  // First rising edge at 250 ns and en high from 1.1 us, so frame n starts at 1.25 + 32 n us.
  always #250 clk = ~clk;

  // Frame schedule
  // One entry a frame from en rising: range, chop, differential X and Y, and an event. A frame cut
  // by en low, or followed by en low at k = 61 (DROP_END), is followed by a first frame, which
  // asserts no valid.
  typedef enum int {PLAIN, RANGE_FLIP, DROP_WINDOW, DROP_TRIALS, HOLD_LOW, DROP_END} event_kind;

  int plan_range[$], plan_chop[$], plan_event[$];
  real plan_x[$], plan_y[$];

  // Over-range frames and the SAR code they must give, and pairs that must give an extreme code
  int plan_extreme[$], plan_pair[$];

  // Results
  int failures = 0;
  int code_checks = 0;
  int valid_pulses = 0;
  int chopped_codes = 0;
  int closed_form_pairs = 0;
  int odd_codes = 0, even_codes = 0;
  int negated_least = 0, greatest_pairs = 0, least_pairs = 0;
  bit done = 1'b0;

  // Expected state, from the bench's own count of rising edges
  bit started = 1'b0;
  bit enabled = 1'b0;
  bit first = 1'b0;
  bit range_sampled = 1'b0;
  bit chop_sampled = 1'b0;
  bit swap_expected = 1'b0;
  int k = 0;
  int frame = -1;
  logic [9:0] word = MIDSCALE;
  int frame_code = 0, frame_result = 0;
  int expected_code = 0;
  bit expected_valid = 1'b0;
  bit frame_paired = 1'b0;
  int strobes = 0;
  real window_x = 0.0, window_y = 0.0;
  bit window_range = 1'b0;
  time last_rise = 0, last_fall = 0;

  // The previous frame that reached k = 59, for the pairing in chop mode
  bit previous_settled = 1'b0;
  bit previous_swap = 1'b0;
  bit previous_range = 1'b0;
  int previous_result = 0;

  // The previous checked frame, for the closed form of a pair
  int checked_low = 0, checked_high = 0, checked_result = 0;
  real checked_x = 0.0, checked_y = 0.0;
  bit checked_range = 1'b0;

  function automatic string where();
    if (!started) return $sformatf("%0d ns, before the first edge", $time);
    if (!enabled) return $sformatf("%0d ns, en low", $time);
    return $sformatf("frame %0d k %0d", frame, k);
  endfunction

  function automatic void fail(string message);
    failures++;
    $display("fail: %s: %s", where(), message);
  endfunction

  function automatic void check_bit(string name, logic actual, logic expected);
    if (actual !== expected) fail($sformatf("%s is %b, expected %b", name, actual, expected));
  endfunction

  function automatic void check_word(string name, logic [9:0] actual, logic [9:0] expected);
    if (actual !== expected)
      fail($sformatf("%s is %b_%b, expected %b_%b", name, actual[9:5], actual[4:0],
                     expected[9:5], expected[4:0]));
  endfunction

  // Ideal window result in LSB
  // The cell current is constant over the window, so the top plate follows I R (1 - exp(-t / RC)).
  function automatic real window_lsb(real x, real y, bit high);
    real ut, ax, ay, current, resistance, volts;
    ut = BOLTZMANN * (TEMP_C + 273.15) / CHARGE;
    ax = KAPPA_X * (high ? C1_CT_X_HIGH : C1_CT_X_LOW) * x / (2.0 * ut);
    ay = KAPPA_Y * (high ? C1_CT_Y_HIGH : C1_CT_Y_LOW) * y / (2.0 * ut);
    current = TAIL_GAIN * IBIAS * $tanh(ay) * $tanh(ax);
    resistance = current >= 0.0 ? R_OUT_UP : R_OUT_DOWN;
    volts = current * resistance * (1.0 - $exp(-WINDOW / (resistance * C_WINDOW)));
    return volts / (LSB_PER_VREF * VREF);
  endfunction

  // Noiseless SAR code
  // Each trial keeps its bit while the top plate, moved by the word, is not above the hold, so
  // the word is the greatest with lsb + word - 512 <= 0 and the code is 511 - word.
  function automatic int sar_code(real lsb);
    int value;
    value = int'($ceil(lsb)) - 1;
    if (value > 511) value = 511;
    if (value < -512) value = -512;
    return value;
  endfunction

  // Noiseless chopped code
  // With a constant input of window result w, the plain frame gives sar_code(w) = ceil(w) - 1 and
  // the swapped frame sees -w, so its negated result is -sar_code(-w) = floor(w) + 1. Their sum
  // ceil(w) + floor(w) has the floor half floor(w), and beyond the code range the sum stops at
  // 511 + 512 or -512 - 511, so the code clips at 511 and -512.
  function automatic int chop_code(real lsb);
    int value;
    value = int'($floor(lsb));
    if (value > 511) value = 511;
    if (value < -512) value = -512;
    return value;
  endfunction

  function automatic int floor_half(int sum);
    return sum >= 0 ? sum / 2 : -((1 - sum) / 2);
  endfunction

  // X that gives a window result, by bisection
  function automatic real solve_x(real target, real y, bit high);
    real low, top, middle;
    low = -X_SEARCH;
    top = X_SEARCH;
    for (int step = 0; step < 60; step++) begin
      middle = (low + top) / 2.0;
      if ((window_lsb(middle, y, high) < target) == (y > 0.0)) low = middle;
      else top = middle;
    end
    return (low + top) / 2.0;
  endfunction

  // Frame position
  // Stimuli change only while clk is low, so the bench reads en, range and chop here with no race.
  always @(posedge clk) begin
    last_rise = $time;
    started = 1'b1;
    expected_valid = 1'b0;
    if (!en) begin
      enabled = 1'b0;
      expected_code = 0;
      chop_sampled = 1'b0;
      swap_expected = 1'b0;
      previous_settled = 1'b0;
    end else begin
      if (!enabled) begin
        k = 0;
        first = 1'b1;
      end else begin
        k = (k + 1) % 64;
        if (k == 0) first = 1'b0;
      end
      enabled = 1'b1;

      if (k == 0) begin
        frame++;
        range_sampled = range_hi;
        chop_sampled = chop;
        swap_expected = chop && !swap_expected;
        strobes = 0;
      end
      if (k == 8) begin
        window_x = (xp - xn);
        window_y = (yp - yn);
        window_range = range_sampled;
      end
      if (k == 49) word = 10'd0;

      // Frame result, and the pair with the previous frame in chop mode
      if (k == 59) begin
        frame_code = 511 - int'(word);
        frame_result = swap_expected ? -frame_code : frame_code;
        frame_paired = chop_sampled && previous_settled && previous_swap != swap_expected
            && previous_range == range_sampled;
        if (!first && !chop_sampled) expected_code = frame_code;
        else if (frame_paired) expected_code = floor_half(previous_result + frame_result);
        expected_valid = !first && (!chop_sampled || frame_paired);

        previous_settled = !first;
        previous_swap = swap_expected;
        previous_range = range_sampled;
        previous_result = frame_result;
      end
    end
  end

  always @(negedge clk) last_fall = $time;

  // Switch outputs, DAC word, code and valid in the high half of each clock
  always @(posedge clk) begin
    #100;
    if (!enabled) begin
      check_bit("rst", model.ctrl.rst, 1'b1);
      check_bit("shift", model.ctrl.shift, 1'b0);
      check_bit("inp_a", model.ctrl.inp_a, 1'b0);
      check_bit("inp_b", model.ctrl.inp_b, 1'b0);
      check_bit("tie", model.ctrl.tie, 1'b1);
      check_bit("pull", model.ctrl.pull, 1'b0);
      check_bit("steer", model.ctrl.steer, 1'b0);
      check_bit("pre_en", model.ctrl.pre_en, 1'b0);
      check_bit("strobe", model.ctrl.strobe, 1'b0);
      check_bit("tail_on", model.ctrl.tail_on, 1'b0);
      check_bit("swap", model.ctrl.swap, 1'b0);
      check_word("dac", model.ctrl.dac, MIDSCALE);
      check_word("code", code, 10'd0);
      check_bit("valid", valid, 1'b0);

      // Internal state that no output shows while disabled
      if (model.ctrl.phase !== 6'd0) fail($sformatf("frame counter is %0d, expected 0",
                                                    model.ctrl.phase));
      check_bit("sampled range", model.ctrl.range_q, 1'b0);
      check_bit("sampled chop", model.ctrl.chop_q, 1'b0);
    end else begin
      logic [9:0] dac_expected;
      int bit_index;

      check_bit("rst", model.ctrl.rst, k <= 3);
      check_bit("shift", model.ctrl.shift, k >= 5 && k <= 59);
      check_bit("inp_a", model.ctrl.inp_a, k >= 6 && k <= 59);
      check_bit("inp_b", model.ctrl.inp_b, k >= 6 && k <= 59 && !range_sampled);
      check_bit("tie", model.ctrl.tie, k >= 61 || k <= 6);
      check_bit("pull", model.ctrl.pull, k == 60);
      check_bit("steer", model.ctrl.steer, k >= 8 && k <= 47);
      check_bit("pre_en", model.ctrl.pre_en, !first && k >= 48 && k <= 59);
      check_bit("strobe", model.ctrl.strobe, 1'b0);
      check_bit("tail_on", model.ctrl.tail_on, 1'b1);
      check_bit("swap", model.ctrl.swap, swap_expected);
      check_bit("valid", valid, expected_valid);

      // Trial k raises bit 58 - k over the decided bits, and k = 59 holds the whole word.
      // The settling frame runs no trials.
      dac_expected = MIDSCALE;
      if (!first && k >= 49 && k <= 58) begin
        bit_index = 58 - k;
        dac_expected = word;
        dac_expected[bit_index] = 1'b1;
      end else if (!first && k == 59) begin
        dac_expected = word;
      end
      check_word("dac", model.ctrl.dac, dac_expected);

      // Two's complement code, or the mean of a chopped pair, updated at k = 59 only
      if ($signed(code) !== expected_code)
        fail($sformatf("code is %0d, expected %0d from the DAC words", $signed(code),
                       expected_code));

      if (k == 59 && first && strobes != 0)
        fail($sformatf("%0d strobes in the settling frame, expected none", strobes));
      if (k == 59 && !first) check_frame();
    end
  end

  // Strobe in the low half of each clock, and the trial decisions
  always @(negedge clk) begin
    #100;
    if (started) begin
      check_bit("strobe", model.ctrl.strobe, enabled && !first && k >= 49 && k <= 58);
      if (enabled && !first && k >= 49 && k <= 58) word[58 - k] = ~model.cmp;
    end
  end

  // Code of the frame against the closed form
  task automatic check_frame();
    real seen_y, ideal;
    int low, high, bound;

    // The cell of a swapped frame sees -Y
    seen_y = swap_expected ? -window_y : window_y;
    ideal = window_lsb(window_x, seen_y, window_range);
    code_checks++;

    if (!(abs_real(model.window_lsb - ideal) <= WINDOW_REL * abs_real(ideal) + WINDOW_ABS))
      fail($sformatf("window result %.3f LSB, expected %.3f", model.window_lsb, ideal));

    low = sar_code(ideal - MARGIN_LSB);
    high = sar_code(ideal + MARGIN_LSB);
    if (!(frame_code >= low && frame_code <= high))
      fail($sformatf("code %0d for X %.3f V, Y %.3f V, range %0d, swap %0d, expected %0d to %0d",
                     frame_code, window_x, window_y, window_range, swap_expected, low, high));

    if (plan_extreme[frame] != 0) begin
      if (frame_code !== plan_extreme[frame])
        fail($sformatf("over-range code is %0d, expected %0d", frame_code, plan_extreme[frame]));
    end

    if (strobes != 10) fail($sformatf("%0d strobes in the frame, expected 10", strobes));

    // Result bounds in the sense of a plain frame
    if (swap_expected) begin
      bound = low;
      low = -high;
      high = -bound;
    end
    if (chop_sampled && expected_valid) check_pair(low, high);

    checked_low = low;
    checked_high = high;
    checked_result = frame_result;
    checked_x = window_x;
    checked_y = window_y;
    checked_range = window_range;
  endtask

  // Chopped code against the closed form
  // A pair with one input gives chop_code(w) within the margin: each result stays within 0.4 LSB,
  // and the floor half of the sum rises with each. A pair of two inputs takes the floor half of
  // the sums of the two frames' result bounds.
  task automatic check_pair(int result_low, int result_high);
    real ideal;
    int low, high;

    chopped_codes++;
    if (window_x == checked_x && window_y == checked_y && window_range == checked_range) begin
      ideal = window_lsb(window_x, window_y, window_range);
      low = chop_code(ideal - MARGIN_LSB);
      high = chop_code(ideal + MARGIN_LSB);
      closed_form_pairs++;
      if (low == high) begin
        if (low % 2 != 0) odd_codes++;
        else even_codes++;
      end
    end else begin
      low = floor_half(checked_low + result_low);
      high = floor_half(checked_high + result_high);
    end

    if (!($signed(code) >= low && $signed(code) <= high))
      fail($sformatf({"chopped code %0d for X %.3f V, Y %.3f V after X %.3f V, Y %.3f V, ",
                      "range %0d, expected %0d to %0d"}, $signed(code), window_x, window_y,
                     checked_x, checked_y, window_range, low, high));

    if (plan_pair[frame] != 0) begin
      if ($signed(code) !== plan_pair[frame])
        fail($sformatf("chopped extreme code is %0d, expected %0d", $signed(code),
                       plan_pair[frame]));
    end

    if ($signed(code) == 511) greatest_pairs++;
    if ($signed(code) == -512) least_pairs++;
    if (checked_result == 512 || frame_result == 512) negated_least++;
  endtask

  function automatic real abs_real(real value);
    return value < 0.0 ? -value : value;
  endfunction

  always @(posedge model.ctrl.strobe) strobes++;
  always @(posedge valid) valid_pulses++;

  // Changes away from the clock
  // Every output is a register except strobe, which may also change at a falling edge.
  always @(model.ctrl.rst, model.ctrl.shift, model.ctrl.inp_a, model.ctrl.inp_b, model.ctrl.tie,
           model.ctrl.pull, model.ctrl.steer, model.ctrl.pre_en, model.ctrl.tail_on,
           model.ctrl.swap, model.ctrl.dac, code, valid) begin
    if (started && $time != last_rise) fail("an output changed away from a rising edge");
  end

  always @(model.ctrl.strobe) begin
    if (started && $time != last_rise && $time != last_fall)
      fail("strobe changed away from a clock edge");
  end

  // Schedule
  function automatic void add(int range_value, int chop_value, real x, real y,
                              event_kind kind = PLAIN, int extreme = 0, int pair = 0);
    plan_range.push_back(range_value);
    plan_chop.push_back(chop_value);
    plan_x.push_back(x);
    plan_y.push_back(y);
    plan_event.push_back(int'(kind));
    plan_extreme.push_back(extreme);
    plan_pair.push_back(pair);
  endfunction

  function automatic void plan_frames();
    real target, x, y;

    // Plain frames, en dropped mid-frame and range changes
    add(0, 0, 0.1, 0.1);
    add(0, 0, 0.1, 0.1);
    add(0, 0, -0.1, 0.1);
    add(1, 0, 0.4, -0.4);
    add(1, 0, -0.4, -0.4);
    add(0, 0, 0.6, 0.6, PLAIN, 511);
    add(0, 0, -0.6, 0.6, PLAIN, -512);
    add(0, 0, 0.0, 0.0);
    add(0, 0, 0.1, 0.1, RANGE_FLIP);
    add(1, 0, 0.1, 0.1);
    add(1, 0, 0.3, 0.3, DROP_WINDOW);
    add(1, 0, 0.4, 0.2);
    add(0, 0, 0.12, -0.13, DROP_TRIALS);
    add(1, 0, -0.5, 0.35);
    add(1, 0, 0.25, 0.5, RANGE_FLIP);
    add(0, 0, 0.05, 0.05, HOLD_LOW);
    add(0, 0, 0.08, -0.1);

    // Chop rising: the plain frame before pairs with the first chopped frame, which is swapped
    add(0, 0, 0.1, 0.12);
    add(0, 1, 0.1, 0.12);

    // Chop held, with range flipped mid-frame
    add(0, 1, 0.1, 0.12);
    add(0, 1, -0.07, 0.05);
    add(0, 1, -0.07, 0.05, RANGE_FLIP);
    add(0, 1, 0.13, -0.14);
    add(0, 1, 0.13, -0.14);
    add(0, 1, 0.02, 0.03);
    add(0, 1, 0.02, 0.03);

    // Range changing mid-pair: no pair across the change, then pairs again
    add(1, 1, 0.4, 0.5);
    add(1, 1, 0.4, 0.5);
    add(1, 1, -0.3, 0.45);
    add(0, 1, -0.1, 0.1);
    add(0, 1, -0.1, 0.1);

    // Chop falling, back to plain codes
    add(0, 0, 0.05, 0.11);
    add(0, 0, 0.05, 0.11);

    // Chop changing every frame: each chopped frame is swapped and pairs with the plain one before
    add(0, 1, 0.09, -0.06);
    add(0, 0, 0.09, -0.06);
    add(0, 1, -0.11, -0.04);
    add(0, 0, 0.03, 0.14);
    add(0, 1, 0.03, 0.14);
    add(0, 0, -0.12, 0.08);

    // Over range in one frame of a pair, clipped at 511 and -512 in plain and swapped frames
    add(0, 1, 0.1, 0.1);
    add(0, 1, 0.6, 0.6, PLAIN, 511);
    add(0, 1, 0.05, -0.1);
    add(0, 1, 0.6, -0.6, PLAIN, -512);
    add(0, 1, -0.08, 0.1);
    add(0, 1, 0.1, 0.05);
    add(0, 1, 0.6, 0.6, PLAIN, -512);
    add(0, 1, 0.03, 0.1);
    add(0, 1, 0.6, -0.6, PLAIN, 511);
    add(0, 1, -0.1, -0.1);

    // Extremes: a swapped -512 negated to +512, and pairs at the greatest and least codes
    add(0, 1, 0.6, 0.6, PLAIN, -512);
    add(0, 1, 0.6, 0.6, PLAIN, 511, 511);
    add(0, 1, 0.6, 0.6, PLAIN, -512, 511);
    add(0, 1, 0.6, -0.6, PLAIN, -512);
    add(0, 1, 0.6, -0.6, PLAIN, 511, -512);
    add(0, 1, 0.6, -0.6, PLAIN, -512, -512);

    // en falling mid-pair, after a code, in a window and in the trials: the first frame after it
    // is swapped and settling, and the second cannot pair with it
    add(0, 1, 0.1, 0.1);
    add(0, 1, 0.1, 0.1, DROP_END);
    add(0, 1, 0.1, 0.1);
    add(0, 1, 0.1, 0.1);
    add(0, 1, 0.1, 0.1);
    add(0, 1, -0.06, 0.12, DROP_WINDOW);
    add(0, 1, -0.06, 0.12);
    add(0, 1, -0.06, 0.12);
    add(1, 1, 0.3, 0.2, DROP_TRIALS);
    add(1, 1, 0.3, 0.2);
    add(1, 1, 0.3, 0.2);
    add(1, 1, 0.3, 0.2);

    // Chop rising with en: no valid before frame 2
    add(0, 0, 0.07, 0.07, HOLD_LOW);
    add(0, 1, 0.07, 0.07);
    add(0, 1, 0.07, 0.07);
    add(0, 1, 0.07, 0.07);
    add(0, 0, 0.07, 0.07);

    // Sweep with chop held
    for (int high = 0; high < 2; high++) begin
      for (int sign = 1; sign >= -1; sign -= 2) begin
        for (int level = 0; level < LEVELS; level++) begin
          target = sign * (LEVEL_STEP * level + fractions[level % 5]);
          y = (level % 3 == 2 ? -1.0 : 1.0) * full_scale[high];
          x = solve_x(target, y, high);
          add(high, 1, x, y);
          add(high, 1, x, y);
        end
      end
    end

    // Chop falling at the end
    add(0, 0, 0.1, 0.1);
  endfunction

  // Stimulus
  task automatic apply(int index);
    xp = VCM + plan_x[index] / 2.0;
    xn = VCM - plan_x[index] / 2.0;
    yp = VCM + plan_y[index] / 2.0;
    yn = VCM - plan_y[index] / 2.0;
    range_hi = plan_range[index] != 0;
    chop = plan_chop[index] != 0;
  endtask

  // Frames that end before k = 59, and frames followed by a first frame
  function automatic bit cut(int index);
    return plan_event[index] == DROP_WINDOW || plan_event[index] == DROP_TRIALS
        || plan_event[index] == HOLD_LOW;
  endfunction

  function automatic bit restarts(int index);
    return cut(index) || plan_event[index] == DROP_END;
  endfunction

  // Frame codes, valid pulses and chopped codes that the schedule must give; a settling frame
  // converts nothing
  task automatic count_expected(output int codes, output int pulses, output int chopped);
    bit settling, swapped, before_settled, before_swap, before_range, paired;

    codes = 0;
    pulses = 0;
    chopped = 0;
    settling = 1'b1;
    swapped = 1'b0;
    before_settled = 1'b0;
    before_swap = 1'b0;
    before_range = 1'b0;
    for (int index = 0; index < plan_range.size(); index++) begin
      if (settling) begin
        swapped = 1'b0;
        before_settled = 1'b0;
      end
      swapped = plan_chop[index] != 0 && !swapped;
      if (!cut(index)) begin
        if (!settling) codes++;
        paired = before_settled && before_swap != swapped
            && before_range == (plan_range[index] != 0);
        if (!settling && (plan_chop[index] == 0 || paired)) begin
          pulses++;
          if (plan_chop[index] != 0) chopped++;
        end
        before_settled = !settling;
        before_swap = swapped;
        before_range = plan_range[index] != 0;
      end
      settling = restarts(index);
    end
  endtask

  task automatic to_clock(int target);
    // Low half of clock target of the running frame
    do @(negedge clk); while (!(enabled && k == target));
  endtask

  initial begin
    int frames, expected_codes, expected_pulses, expected_chopped;

    plan_frames();
    frames = plan_range.size();
    count_expected(expected_codes, expected_pulses, expected_chopped);

    // En-low clocks add less than a quarter to the frames
    if (frames * FRAME_NS * 5 / 4 + 2_000 > LIMIT_NS) begin
      $display("error: %0d frames do not fit in the limit of %0d ns", frames, LIMIT_NS);
      $finish;
    end

    apply(0);
    #1100 en = 1'b1;

    for (int index = 0; index < frames; index++) begin
      case (plan_event[index])
        RANGE_FLIP: begin
          // range must not reach inp_b before the next frame
          to_clock(20);
          range_hi = ~range_hi;
        end
        DROP_WINDOW, DROP_TRIALS: begin
          to_clock(plan_event[index] == DROP_WINDOW ? 30 : 53);
          en = 1'b0;
          @(negedge clk);
          en = 1'b1;
        end
        HOLD_LOW: begin
          to_clock(10);
          en = 1'b0;
          repeat (5) @(negedge clk);
          en = 1'b1;
        end
        DROP_END: begin
          // After the frame's code and before the next frame
          to_clock(61);
          en = 1'b0;
          @(negedge clk);
          en = 1'b1;
        end
        default: ;
      endcase

      // A frame followed by en low has its successor start on the next edge, and the others
      // change inputs at k = 62
      if (!restarts(index)) to_clock(62);
      if (index + 1 < frames) apply(index + 1);
    end

    // Every frame that was not cut reached k = 59, and valid pulsed by the pairing rule
    if (code_checks != expected_codes)
      fail($sformatf("%0d frame codes checked, expected %0d", code_checks, expected_codes));
    if (valid_pulses != expected_pulses)
      fail($sformatf("%0d valid pulses, expected %0d", valid_pulses, expected_pulses));
    if (chopped_codes != expected_chopped)
      fail($sformatf("%0d chopped codes checked, expected %0d", chopped_codes, expected_chopped));

    // The sweep and the extremes were reached
    if (odd_codes == 0 || even_codes == 0)
      fail($sformatf("%0d odd and %0d even exact chopped codes, expected some of each", odd_codes,
                     even_codes));
    if (negated_least == 0) fail("no chopped code had a swapped -512 negated to +512");
    if (greatest_pairs == 0 || least_pairs == 0)
      fail($sformatf("%0d chopped codes of 511 and %0d of -512, expected some of each",
                     greatest_pairs, least_pairs));

    $display("checked %0d frame codes, %0d valid pulses and %0d chopped codes, %0d of one input",
             code_checks, valid_pulses, chopped_codes, closed_form_pairs);
    done = 1'b1;
    $display("failures = %0d", failures);
    $finish;
  end

  // An early end prints no count
  initial begin
    #(LIMIT_NS);
    $display("error: logic_tb timed out at %0d ns in frame %0d", $time, frame);
    $finish;
  end

  final begin
    if (!done) $display("error: logic_tb ended early at %0d ns, before its last check", $time);
  end

endmodule
