// Frame control and successive approximation for the dahcorr channel.
//
// A six-bit counter steps through the 64 clocks of a frame, and every switch output is a register
// loaded with the decode of the next phase, so it changes on the rising edge that starts that phase.
// During the ten trials the DAC word is built sign bit first from the comparator, and the finished
// word is stored as a two's complement code with a one-clock valid. In chop mode every second frame
// sees -Y and its result is negated, and the code is the floor of the mean of two paired frames.
// en low returns every register to the disabled state on the next rising edge. The first frame
// after enable only settles the bias: it runs no trials and changes neither code nor valid.

module dahcorr_ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic       range_hi,
    input  logic       chop,
    input  logic       cmp,
    output logic       rst,
    output logic       shift,
    output logic       inp_a,
    output logic       inp_b,
    output logic       tie,
    output logic       pull,
    output logic       steer,
    output logic       pre_en,
    output logic       strobe,
    output logic       tail_on,
    output logic       swap,
    output logic [9:0] dac,
    output logic [9:0] code,
    output logic       valid
);

  localparam logic [9:0] MIDSCALE = 10'b10_0000_0000;

  logic [5:0] phase;
  logic       range_q;
  logic       chop_q;
  logic       settled;
  logic       trial;

  // The previous frame's result, for chop mode
  logic signed [10:0] last_result;
  logic               last_swap;
  logic               last_range;
  logic               last_settled;

  logic [5:0] next;
  logic [3:0] trial_bit;
  logic [9:0] dac_next;

  logic [9:0]         sar_code;
  logic signed [10:0] result;
  logic signed [9:0]  pair_mean;
  logic               unused_half;
  logic               paired;

  // Next phase
  // tail_on is the registered enable state and also marks a running frame.
  assign next = tail_on ? phase + 6'd1 : 6'd0;

  // SAR word for the next phase
  // The decision of bit 59 - next is stored at the edge that starts next = 50..59, and the bit
  // below it is raised for its trial. Over that range 59 - next equals 11 - next[3:0].
  assign trial_bit = 4'd11 - next[3:0];

  always_comb begin
    dac_next = MIDSCALE;
    if (settled && next >= 6'd50 && next <= 6'd59) begin
      dac_next = dac;
      dac_next[trial_bit] = ~cmp;
      if (trial_bit != 4'd0) dac_next[trial_bit-4'd1] = 1'b1;
    end
  end

  // Frame result
  // A swapped frame saw -Y, so its SAR code is negated, and -(-512) needs an eleventh bit. Two
  // frames pair only with opposite swap states in the same range, after the settling frame, so
  // their sum stays within +-1023. Dropping its lowest bit gives the floor of the mean.
  assign sar_code = {dac_next[9], ~dac_next[8:0]};
  assign result   = swap ? -{sar_code[9], sar_code} : {sar_code[9], sar_code};
  assign {pair_mean, unused_half} = last_result + result;
  assign paired   = chop_q && last_settled && last_swap != swap && last_range == range_q;

  // Frame registers
  always_ff @(posedge clk) begin
    if (!en) begin
      tail_on <= 1'b0;
      phase   <= 6'd0;
      range_q <= 1'b0;
      chop_q  <= 1'b0;
      swap    <= 1'b0;
      settled <= 1'b0;
      rst     <= 1'b1;
      shift   <= 1'b0;
      inp_a   <= 1'b0;
      inp_b   <= 1'b0;
      tie     <= 1'b1;
      pull    <= 1'b0;
      steer   <= 1'b0;
      pre_en  <= 1'b0;
      trial   <= 1'b0;
      dac     <= MIDSCALE;
      code    <= 10'd0;
      valid   <= 1'b0;
      last_result  <= 11'sd0;
      last_swap    <= 1'b0;
      last_range   <= 1'b0;
      last_settled <= 1'b0;
    end else begin
      tail_on <= 1'b1;
      phase   <= next;

      // Frame start
      // Only a frame that starts with the tail already on gives a valid code.
      // swap changes here, while the plates sit at vref and the gates are in reset.
      if (next == 6'd0) begin
        range_q <= range_hi;
        chop_q  <= chop;
        swap    <= chop && !swap;
        settled <= tail_on;
      end

      // Phase decode
      rst    <= next <= 6'd3;
      shift  <= next >= 6'd5 && next <= 6'd59;
      inp_a  <= next >= 6'd6 && next <= 6'd59;
      inp_b  <= next >= 6'd6 && next <= 6'd59 && !range_q;
      tie    <= next >= 6'd61 || next <= 6'd6;
      pull   <= next == 6'd60;
      steer  <= next >= 6'd8 && next <= 6'd47;
      pre_en <= settled && next >= 6'd48 && next <= 6'd59;
      trial  <= settled && next >= 6'd49 && next <= 6'd58;

      // SAR and result
      dac <= dac_next;
      // In chop mode the code is the floor of the mean of two paired results. In both modes
      // it changes only with valid.
      if (next == 6'd59) begin
        if (settled && !chop_q) code <= sar_code;
        else if (paired) code <= pair_mean;
        last_result  <= result;
        last_swap    <= swap;
        last_range   <= range_q;
        last_settled <= settled;
      end
      valid <= next == 6'd59 && settled && (!chop_q || paired);
    end
  end

  // Latch strobe
  // The second half of each trial clock. trial changes only while clk is high, so the gate
  // cannot glitch at either edge.
  assign strobe = ~clk & trial;

endmodule
