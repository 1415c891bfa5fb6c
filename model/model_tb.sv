// Frames of the channel model from a stimulus file
//
// Each line of +stimulus gives one frame: label, product sign, range (0 low, 1 high), chop (0 or 1)
// and the differential X and Y in volts. A settling frame with the first line's inputs comes first,
// as on the transistors. Each frame's code, valid and window result go to +out as one line.

`timescale 1ns / 1ps

module model_tb #(
    // The model's defaults
    parameter real TAIL_GAIN    = 1.0006,
    parameter real KAPPA_X      = 0.791,
    parameter real KAPPA_Y      = 0.768,
    parameter real C1_CT_X_LOW  = 0.2014,
    parameter real C1_CT_X_HIGH = 0.0503,
    parameter real C1_CT_Y_LOW  = 0.2769,
    parameter real C1_CT_Y_HIGH = 0.0692,
    parameter real I_OFFSET     = -23.6e-12,
    parameter real C_WINDOW     = 17.74e-12,
    parameter real R_OUT_UP     = 49.2e6,
    parameter real R_OUT_DOWN   = 50.6e6,
    parameter real LSB_PER_VREF = 9.541e-4,
    parameter real WEIGHT_9     = 512.0,
    parameter real WEIGHT_8     = 256.0,
    parameter real WEIGHT_7     = 128.0,
    parameter real WEIGHT_6     = 64.0,
    parameter real WEIGHT_5     = 32.0,
    parameter real WEIGHT_4     = 16.0,
    parameter real WEIGHT_3     = 8.0,
    parameter real WEIGHT_2     = 4.0,
    parameter real WEIGHT_1     = 2.0,
    parameter real WEIGHT_0     = 1.0,
    parameter real CMP_OFFSET   = 0.556e-3,
    parameter real CMP_NOISE    = 121e-6,
    parameter int  SEED         = 1,
    parameter real TEMP_C       = 27.0,
    parameter real IBIAS        = 500e-9,
    parameter real VREF         = 0.5,
    parameter real VDD          = 1.2
);

  localparam real VCM = 0.5;

  real xp = VCM, xn = VCM, yp = VCM, yn = VCM;
  logic clk = 1'b0, en = 1'b0, range_hi = 1'b0, chop = 1'b0;
  logic [9:0] code;
  logic valid;

  dahcorr_model #(
      .TAIL_GAIN(TAIL_GAIN), .KAPPA_X(KAPPA_X), .KAPPA_Y(KAPPA_Y),
      .C1_CT_X_LOW(C1_CT_X_LOW), .C1_CT_X_HIGH(C1_CT_X_HIGH),
      .C1_CT_Y_LOW(C1_CT_Y_LOW), .C1_CT_Y_HIGH(C1_CT_Y_HIGH), .I_OFFSET(I_OFFSET),
      .C_WINDOW(C_WINDOW), .R_OUT_UP(R_OUT_UP), .R_OUT_DOWN(R_OUT_DOWN),
      .LSB_PER_VREF(LSB_PER_VREF), .WEIGHT_9(WEIGHT_9), .WEIGHT_8(WEIGHT_8), .WEIGHT_7(WEIGHT_7),
      .WEIGHT_6(WEIGHT_6), .WEIGHT_5(WEIGHT_5), .WEIGHT_4(WEIGHT_4), .WEIGHT_3(WEIGHT_3),
      .WEIGHT_2(WEIGHT_2), .WEIGHT_1(WEIGHT_1), .WEIGHT_0(WEIGHT_0),
      .CMP_OFFSET(CMP_OFFSET), .CMP_NOISE(CMP_NOISE),
      .SEED(SEED), .TEMP_C(TEMP_C)
  ) model (
      .xp(xp), .xn(xn), .yp(yp), .yn(yn), .ibias(IBIAS), .vgc(0.55), .vref(VREF),
      .clk(clk), .en(en), .range(range_hi), .chop(chop), .code(code), .valid(valid),
      .avdd(VDD), .avss(0.0), .dvdd(VDD), .dvss(0.0)
  );

  // Clock and enable as on the transistors
  // First rising edge at 250 ns and en high from 1.1 us, so frame n starts at 1.25 + 32 n us.
  always #250 clk = ~clk;

  string labels[$];
  int signs[$], ranges[$], chops[$];
  real xs[$], ys[$];
  int count = 0;

  task automatic apply(int index);
    xp = VCM + xs[index] / 2.0;
    xn = VCM - xs[index] / 2.0;
    yp = VCM + ys[index] / 2.0;
    yn = VCM - ys[index] / 2.0;
    range_hi = ranges[index] != 0;
    chop = chops[index] != 0;
  endtask

  initial begin
    string stimulus, out_path, label;
    int file, out, sign, range_value, chop_value, fields;
    real x, y;

    if (!$value$plusargs("stimulus=%s", stimulus) || !$value$plusargs("out=%s", out_path)) begin
      $display("error: +stimulus and +out are needed");
      $fatal(1);
    end
    file = $fopen(stimulus, "r");
    if (file == 0) begin
      $display("error: cannot read %s", stimulus);
      $fatal(1);
    end
    while (!$feof(file)) begin
      fields = $fscanf(file, "%s %d %d %d %f %f\n", label, sign, range_value, chop_value, x, y);
      if (fields == 6) begin
        labels.push_back(label);
        signs.push_back(sign);
        ranges.push_back(range_value);
        chops.push_back(chop_value);
        xs.push_back(x);
        ys.push_back(y);
        count++;
      end else if (fields > 0) begin
        $display("error: %s line %0d is not 'label sign range chop x y'", stimulus, count + 1);
        $fatal(1);
      end
    end
    $fclose(file);
    if (count == 0) begin
      $display("error: %s holds no frame", stimulus);
      $fatal(1);
    end

    out = $fopen(out_path, "w");
    apply(0);
    #1100 en = 1'b1;

    // Inputs change at k = 62 of the frame before, codes are read in the middle of k = 59
    #31150;
    for (int frame = 1; frame <= count; frame++) begin
      apply(frame - 1);
      #30750 $fdisplay(out, "%s %0d %0d %.6f %.6f %0d %0b %.4f", labels[frame - 1],
                       signs[frame - 1], ranges[frame - 1], xs[frame - 1], ys[frame - 1],
                       $signed(code), valid, model.window_lsb);
      #1250;
    end
    $fclose(out);
    $finish;
  end

endmodule
