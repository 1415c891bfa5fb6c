// dahcorr_ctrl behind one input and one output vector for ngspice d_cosim

module dahcorr_cosim (
    input  logic [4:0]  pins_in,
    output logic [31:0] pins_out
);

  logic       rst, shift, inp_a, inp_b, tie, pull, steer, pre_en, strobe, tail_on, swap, valid;
  logic [9:0] dac, code;

  dahcorr_ctrl ctrl (
      .clk     (pins_in[4]),
      .en      (pins_in[3]),
      .range_hi(pins_in[2]),
      .chop    (pins_in[1]),
      .cmp     (pins_in[0]),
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

  // d_cosim counts vector bits from the most significant one
  assign pins_out = {rst, shift, inp_a, inp_b, tie, pull, steer, pre_en, strobe, tail_on, swap,
                     dac, code, valid};

endmodule
