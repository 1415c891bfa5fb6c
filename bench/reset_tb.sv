// Unknown outputs after one clock edge with en low, from registers that start unknown

`timescale 1ns / 1ps

module reset_tb;

  localparam real VCM = 0.5;
  localparam real VDD = 1.2;

  // Chopped frames after the reset edge: the first two assert no valid, the others pair
  localparam int CHOPPED_FRAMES = 4;

  logic clk = 1'b0, en = 1'b0, range_hi = 1'b0, chop = 1'b0;
  logic [9:0] code;
  logic valid;
  int valid_pulses = 0;
  bit done = 1'b0;

  dahcorr_model model (
      .xp(VCM), .xn(VCM), .yp(VCM), .yn(VCM), .ibias(500e-9), .vgc(0.55), .vref(0.5),
      .clk(clk), .en(en), .range(range_hi), .chop(chop), .code(code), .valid(valid),
      .avdd(VDD), .avss(0.0), .dvdd(VDD), .dvss(0.0)
  );

  // First rising edge at 250 ns
  always #250 clk = ~clk;

  function automatic int unknown_bits(logic [9:0] value);
    int count = 0;
    for (int index = 0; index < 10; index++)
      if (value[index] !== 1'b0 && value[index] !== 1'b1) count++;
    return count;
  endfunction

  // Outputs of the model and of the control logic
  // code and valid are the same nets in both, so they count once.
  function automatic int unknown_outputs();
    return unknown_bits(code) + unknown_bits(valid) + unknown_bits(model.ctrl.rst)
        + unknown_bits(model.ctrl.shift) + unknown_bits(model.ctrl.inp_a)
        + unknown_bits(model.ctrl.inp_b) + unknown_bits(model.ctrl.tie)
        + unknown_bits(model.ctrl.pull) + unknown_bits(model.ctrl.steer)
        + unknown_bits(model.ctrl.pre_en) + unknown_bits(model.ctrl.strobe)
        + unknown_bits(model.ctrl.tail_on) + unknown_bits(model.ctrl.swap)
        + unknown_bits(model.ctrl.dac);
  endfunction

  // Registers that no output shows
  // The settling frame rewrites the previous frame's registers before their first use, and the
  // others are loaded at a frame start before they are read, so they are counted directly.
  function automatic int unknown_registers();
    return $countbits(model.ctrl.phase, 1'bx, 1'bz) + $countbits(model.ctrl.range_q, 1'bx, 1'bz)
        + $countbits(model.ctrl.chop_q, 1'bx, 1'bz) + $countbits(model.ctrl.settled, 1'bx, 1'bz)
        + $countbits(model.ctrl.trial, 1'bx, 1'bz)
        + $countbits(model.ctrl.last_result, 1'bx, 1'bz)
        + $countbits(model.ctrl.last_swap, 1'bx, 1'bz)
        + $countbits(model.ctrl.last_range, 1'bx, 1'bz)
        + $countbits(model.ctrl.last_settled, 1'bx, 1'bz);
  endfunction

  always @(posedge valid) valid_pulses++;

  initial begin
    int start, count;

    // Unknown registers before the edge, or the count below shows nothing
    #100 start = unknown_outputs();
    if (start == 0) begin
      $display("error: no output was unknown before the first edge, so reset is not tested");
      done = 1'b1;
      $finish;
    end

    // 100 ns after the rising edge with clk high, and after the falling edge with clk low
    #250 count = unknown_outputs() + unknown_registers();
    #250 count += unknown_outputs() + unknown_registers();

    // Chop from en rising
    // A register left out of the reset shows at an output only once it is used, so the outputs
    // are counted in both halves of every clock until chopped frames have paired.
    chop = 1'b1;
    en = 1'b1;
    repeat (CHOPPED_FRAMES * 64) begin
      @(posedge clk) #100 count += unknown_outputs();
      @(negedge clk) #100 count += unknown_outputs();
    end
    if (count == 0 && valid_pulses == 0) begin
      $display("error: no chopped frame paired after the reset, so its registers are not tested");
      done = 1'b1;
      $finish;
    end

    done = 1'b1;
    $display("unknown_outputs = %0d", count);
    $finish;
  end

  final begin
    if (!done) $display("error: reset_tb ended early at %0d ns, before its count", $time);
  end

endmodule
