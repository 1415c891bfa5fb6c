// Frame, code and enable checks of the control logic inside the channel model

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

  localparam logic [9:0] MIDSCALE = 10'b10_0000_0000;
  localparam time LIMIT_NS = 2_000_000;

  real xp = VCM, xn = VCM, yp = VCM, yn = VCM;
  logic clk = 1'b0, en = 1'b0, range_hi = 1'b0;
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
      .clk(clk), .en(en), .range(range_hi), .code(code), .valid(valid),
      .avdd(VDD), .avss(0.0), .dvdd(VDD), .dvss(0.0)
  );

  // Clock and enable as in model/model_tb.sv
  // First rising edge at 250 ns and en high from 1.1 us, so frame n starts at 1.25 + 32 n us.
  always #250 clk = ~clk;

  // Frame schedule
  // One entry a frame from en rising: range, differential X and Y, and an event. A frame cut by
  // en low is followed by a first frame, which asserts no valid.
  typedef enum int {PLAIN, RANGE_FLIP, DROP_WINDOW, DROP_TRIALS, HOLD_LOW} event_kind;

  localparam int FRAMES = 17;
  int schedule_range[FRAMES] = '{0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 1, 1, 0, 1, 1, 0, 0};
  real schedule_x[FRAMES] = '{0.1, 0.1, -0.1, 0.4, -0.4, 0.6, -0.6, 0.0, 0.1, 0.1, 0.3, 0.4,
                              0.12, -0.5, 0.25, 0.05, 0.08};
  real schedule_y[FRAMES] = '{0.1, 0.1, 0.1, -0.4, -0.4, 0.6, 0.6, 0.0, 0.1, 0.1, 0.3, 0.2,
                              -0.13, 0.35, 0.5, 0.05, -0.1};
  event_kind schedule_event[FRAMES] = '{PLAIN, PLAIN, PLAIN, PLAIN, PLAIN, PLAIN, PLAIN, PLAIN,
                                        RANGE_FLIP, PLAIN, DROP_WINDOW, PLAIN, DROP_TRIALS,
                                        PLAIN, RANGE_FLIP, HOLD_LOW, PLAIN};

  // Over-range frames and the code they must give
  int schedule_extreme[FRAMES] = '{0, 0, 0, 0, 0, 511, -512, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0};

  // Results
  int failures = 0;
  int code_checks = 0;
  int valid_pulses = 0;
  bit done = 1'b0;

  // Expected state, from the bench's own count of rising edges
  bit started = 1'b0;
  bit enabled = 1'b0;
  bit first = 1'b0;
  bit range_sampled = 1'b0;
  int k = 0;
  int frame = -1;
  logic [9:0] word = MIDSCALE;
  int expected_code = 0;
  int strobes = 0;
  real window_x = 0.0, window_y = 0.0;
  bit window_range = 1'b0;
  time last_rise = 0, last_fall = 0;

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

  // Frame position
  // Stimuli change only while clk is low, so the bench reads en and range here without a race.
  always @(posedge clk) begin
    last_rise = $time;
    started = 1'b1;
    if (!en) begin
      enabled = 1'b0;
      expected_code = 0;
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
        strobes = 0;
      end
      if (k == 8) begin
        window_x = (xp - xn);
        window_y = (yp - yn);
        window_range = range_sampled;
      end
      if (k == 49) word = 10'd0;
      if (k == 59) expected_code = 511 - int'(word);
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
      check_word("dac", model.ctrl.dac, MIDSCALE);
      check_word("code", code, 10'd0);
      check_bit("valid", valid, 1'b0);

      // Internal state that no output shows while disabled
      if (model.ctrl.phase !== 6'd0) fail($sformatf("frame counter is %0d, expected 0",
                                                    model.ctrl.phase));
      check_bit("sampled range", model.ctrl.range_q, 1'b0);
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
      check_bit("pre_en", model.ctrl.pre_en, k >= 48 && k <= 59);
      check_bit("strobe", model.ctrl.strobe, 1'b0);
      check_bit("tail_on", model.ctrl.tail_on, 1'b1);
      check_bit("valid", valid, k == 59 && !first);

      // Trial k raises bit 58 - k over the decided bits, and k = 59 holds the whole word
      dac_expected = MIDSCALE;
      if (k >= 49 && k <= 58) begin
        bit_index = 58 - k;
        dac_expected = word;
        dac_expected[bit_index] = 1'b1;
      end else if (k == 59) begin
        dac_expected = word;
      end
      check_word("dac", model.ctrl.dac, dac_expected);

      // Two's complement code, updated at k = 59 only
      if ($signed(code) !== expected_code)
        fail($sformatf("code is %0d, expected %0d from the DAC word", $signed(code),
                       expected_code));

      if (k == 59) check_frame();
    end
  end

  // Strobe in the low half of each clock, and the trial decisions
  always @(negedge clk) begin
    #100;
    if (started) begin
      check_bit("strobe", model.ctrl.strobe, enabled && k >= 49 && k <= 58);
      if (enabled && k >= 49 && k <= 58) word[58 - k] = ~model.cmp;
    end
  end

  // Code of the frame against the closed form
  task automatic check_frame();
    real ideal;
    int low, high;

    ideal = window_lsb(window_x, window_y, window_range);
    code_checks++;

    if (!(abs_real(model.window_lsb - ideal) <= WINDOW_REL * abs_real(ideal) + WINDOW_ABS))
      fail($sformatf("window result %.3f LSB, expected %.3f", model.window_lsb, ideal));

    low = sar_code(ideal - MARGIN_LSB);
    high = sar_code(ideal + MARGIN_LSB);
    if (!($signed(code) >= low && $signed(code) <= high))
      fail($sformatf("code %0d for X %.3f V, Y %.3f V, range %0d, expected %0d to %0d",
                     $signed(code), window_x, window_y, window_range, low, high));

    if (schedule_extreme[frame] != 0) begin
      if ($signed(code) !== schedule_extreme[frame])
        fail($sformatf("over-range code is %0d, expected %0d", $signed(code),
                       schedule_extreme[frame]));
    end

    if (strobes != 10) fail($sformatf("%0d strobes in the frame, expected 10", strobes));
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
           model.ctrl.dac, code, valid) begin
    if (started && $time != last_rise) fail("an output changed away from a rising edge");
  end

  always @(model.ctrl.strobe) begin
    if (started && $time != last_rise && $time != last_fall)
      fail("strobe changed away from a clock edge");
  end

  // Stimulus
  task automatic apply(int index);
    xp = VCM + schedule_x[index] / 2.0;
    xn = VCM - schedule_x[index] / 2.0;
    yp = VCM + schedule_y[index] / 2.0;
    yn = VCM - schedule_y[index] / 2.0;
    range_hi = schedule_range[index] != 0;
  endtask

  function automatic bit cut(int index);
    return schedule_event[index] == DROP_WINDOW || schedule_event[index] == DROP_TRIALS
        || schedule_event[index] == HOLD_LOW;
  endfunction

  task automatic to_clock(int target);
    // Low half of clock target of the running frame
    do @(negedge clk); while (!(enabled && k == target));
  endtask

  initial begin
    int expected_pulses, expected_codes;

    expected_pulses = 0;
    expected_codes = 0;
    apply(0);
    #1100 en = 1'b1;

    for (int index = 0; index < FRAMES; index++) begin
      case (schedule_event[index])
        RANGE_FLIP: begin
          // range must not reach inp_b before the next frame
          to_clock(20);
          range_hi = ~range_hi;
        end
        DROP_WINDOW, DROP_TRIALS: begin
          to_clock(schedule_event[index] == DROP_WINDOW ? 30 : 53);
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
        default: ;
      endcase

      // A cut frame's successor starts on the next edge, and the others change inputs at k = 62
      if (cut(index)) begin
        if (index + 1 < FRAMES) apply(index + 1);
      end else begin
        expected_codes++;
        if (index > 0 && !cut(index - 1))
          expected_pulses++;
        to_clock(62);
        if (index + 1 < FRAMES) apply(index + 1);
      end
    end

    // Every frame reached k = 59 and valid pulsed once in each frame after the first
    if (code_checks != expected_codes)
      fail($sformatf("%0d frame codes checked, expected %0d", code_checks, expected_codes));
    if (valid_pulses != expected_pulses)
      fail($sformatf("%0d valid pulses, expected %0d", valid_pulses, expected_pulses));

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
