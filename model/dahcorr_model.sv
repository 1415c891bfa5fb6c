// Real-number model of the dahcorr channel
//
// In the window the cell's output current Iout = IT tanh(ay) tanh(ax), with a = kappa (C1/CT) V / (2 UT)
// for each input, charges the top plate, less what leaks back through the cell's output resistance.
// The held top-plate voltage, moved by the DAC word through the drawn bit weights, is compared with
// the hold level at each trial strobe, and the SAR and frame timing are those of rtl/dahcorr_ctrl.sv,
// which the model instantiates.
// In a swapped frame of chop mode the cell sees -Y.
// Every parameter comes from a block bench at one corner (bench/model.tcl).

`timescale 1ns / 1ps

module dahcorr_model #(
    // Defaults are the block benches' figures at tt in the whole run of commit ab805cc
    // tail and cell
    parameter real TAIL_GAIN    = 1.0006,    // tail current over ibias
    parameter real KAPPA_X      = 0.791,     // slope factor of the X pairs
    parameter real KAPPA_Y      = 0.768,     // slope factor of the Y pair
    parameter real C1_CT_X_LOW  = 0.2014,    // C1/CT on the X gates, low range
    parameter real C1_CT_X_HIGH = 0.0503,    // C1/CT on the X gates, high range
    parameter real C1_CT_Y_LOW  = 0.2769,
    parameter real C1_CT_Y_HIGH = 0.0692,
    parameter real I_OFFSET     = -23.6e-12, // cell output current at zero inputs, A
    // integrator
    parameter real C_WINDOW     = 17.74e-12, // top plate and the cell's output node in the window, F
    parameter real R_OUT_UP     = 49.2e6,    // cell output resistance, top plate above bal, ohm
    parameter real R_OUT_DOWN   = 50.6e6,    // and below bal
    // DAC and comparator
    parameter real LSB_PER_VREF = 9.541e-4,  // top-plate step of the mean DAC unit over vref
    parameter real WEIGHT_9     = 512.0,     // bit capacitances over the mean unit
    parameter real WEIGHT_8     = 256.0,
    parameter real WEIGHT_7     = 128.0,
    parameter real WEIGHT_6     = 64.0,
    parameter real WEIGHT_5     = 32.0,
    parameter real WEIGHT_4     = 16.0,
    parameter real WEIGHT_3     = 8.0,
    parameter real WEIGHT_2     = 4.0,
    parameter real WEIGHT_1     = 2.0,
    parameter real WEIGHT_0     = 1.0,
    parameter real CMP_OFFSET   = 0.556e-3,  // top plate less hold at the trials with no signal, V
    parameter real CMP_NOISE    = 121e-6,    // comparator noise at its input, V rms
    parameter int  SEED         = 1,
    parameter real TEMP_C       = 27.0,
    parameter real STEP_NS      = 10.0       // integration step
) (
    input  real        xp,
    input  real        xn,
    input  real        yp,
    input  real        yn,
    input  real        ibias,
    input  real        vgc,
    input  real        vref,
    input  logic       clk,
    input  logic       en,
    input  logic       range,
    input  logic       chop,
    output logic [9:0] code,
    output logic       valid,
    input  real        avdd,
    input  real        avss,
    input  real        dvdd,
    input  real        dvss
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE = 1.602176634e-19;
  localparam real UT = BOLTZMANN * (TEMP_C + 273.15) / CHARGE;

  logic       rst, shift, inp_a, inp_b, tie, pull, steer, pre_en, strobe, tail_on, swap;
  logic [9:0] dac;
  logic       cmp;

  dahcorr_ctrl ctrl (
      .clk     (clk),
      .en      (en),
      .range_hi(range),
      .chop    (chop),
      .cmp     (cmp),
      .rst     (rst),
      .shift   (shift),
      .inp_a   (inp_a),
      .inp_b   (inp_b),
      .tie     (tie),
      .pull    (pull),
      .steer   (steer),
      .pre_en  (pre_en),
      .strobe  (strobe),
      .tail_on (tail_on),
      .swap    (swap),
      .dac     (dac),
      .code    (code),
      .valid   (valid)
  );

  // Cell
  // C1b joins the input plates only in the low range, so C1/CT drops by four in the high range.
  real c1_ct_x, c1_ct_y, ax, ay, i_tail, i_out;

  always @* begin
    c1_ct_x = inp_b ? C1_CT_X_LOW : C1_CT_X_HIGH;
    c1_ct_y = inp_b ? C1_CT_Y_LOW : C1_CT_Y_HIGH;
    ax      = KAPPA_X * c1_ct_x * (xp - xn) / (2.0 * UT);
    ay      = KAPPA_Y * c1_ct_y * (swap ? yn - yp : yp - yn) / (2.0 * UT);
    i_tail  = TAIL_GAIN * ibias;
    i_out   = i_tail * $tanh(ay) * $tanh(ax) + I_OFFSET;
  end

  // Top plate, relative to the hold level
  // Both are tied to bal until k = 7, so the window starts from zero. The leak pulls toward bal
  // only while steer joins the cell to the top plate.
  real v_top = 0.0;
  real window_lsb = 0.0;

  always #(STEP_NS) begin
    if (tie || pull || !tail_on) begin
      v_top = 0.0;
    end else if (steer) begin
      v_top = v_top + (i_out - v_top / (v_top >= 0.0 ? R_OUT_UP : R_OUT_DOWN))
              * STEP_NS * 1e-9 / C_WINDOW;
    end
  end

  // Window result in DAC units, for the nonlinearity sweep
  always @(negedge steer) window_lsb = v_top / (LSB_PER_VREF * vref);

  // DAC
  // A set bit lifts its bottom plate from avss to vref and the top plate by its weight. The top
  // plate was released at midscale, bit 9 alone, so the word moves it from there.
  real dac_units, v_dac;

  always @* begin
    dac_units = WEIGHT_9 * dac[9] + WEIGHT_8 * dac[8] + WEIGHT_7 * dac[7] + WEIGHT_6 * dac[6]
                + WEIGHT_5 * dac[5] + WEIGHT_4 * dac[4] + WEIGHT_3 * dac[3] + WEIGHT_2 * dac[2]
                + WEIGHT_1 * dac[1] + WEIGHT_0 * dac[0];
    v_dac = (dac_units - WEIGHT_9) * LSB_PER_VREF * vref;
  end

  // Comparator
  // The latch fires on the strobe's rising edge.
  int seed = SEED;

  function automatic real gauss();
    real u1, u2;
    u1 = ($unsigned($random(seed)) % 32'd1000000 + 1) / 1000001.0;
    u2 = ($unsigned($random(seed)) % 32'd1000000) / 1000000.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.141592653589793 * u2);
  endfunction

  always @(posedge strobe) begin
    if (pre_en) begin
      cmp <= v_top + v_dac + CMP_OFFSET + CMP_NOISE * gauss() > 0.0;
    end
  end

endmodule
