* dahcorr control logic, Verilator co-simulation with standard-cell output drivers

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The logic is rtl/dahcorr_ctrl.sv behind rtl/dahcorr_cosim.sv, built by `make ctrl`. d_cosim
* gives index 0 of each vector its most significant bit, so the input vector pins_in[4:0] is
* (clk en range chop cmp) and the output vector pins_out[31:0] is (rst shift inp_a inp_b tie pull
* steer pre_en strobe tail_on swap d9..d0 code9..code0 valid), both in the order of the instance
* below.
.subckt ctrl clk en range chop cmp rst shift inp_a inp_b tie pull steer pre_en strobe tail_on swap
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid dvdd dvss

* Input receivers
* The bridge samples only at the analog time points, so an input edge is seen at the first time
* point past the threshold. A linear clock ramp is often crossed in one step, so the logic may
* see the edge up to the end of the ramp. Between the thresholds the bridge reports an unknown
* state, which the Verilator shim ignores, so the band acts as hysteresis.
Areceive [%vd(clk dvss) %vd(en dvss) %vd(range dvss) %vd(chop dvss) %vd(cmp dvss)]
+ [clk_d en_d range_d chop_d cmp_d] ctrl_receive
.model ctrl_receive adc_bridge in_low={0.4*dvdd} in_high={0.6*dvdd} rise_delay=20p fall_delay=20p

* Logic
* delay stands for the clock-to-output time of the registers. The registers start at zero and
* take the disabled state at the first clock edge with en low. Use one instance per run, because
* the Verilator shim keeps its output state in static storage.
Alogic [clk_d en_d range_d chop_d cmp_d]
+ [rst_d shift_d inp_a_d inp_b_d tie_d pull_d steer_d pre_en_d strobe_d tail_on_d swap_d
+ d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d
+ code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d]
+ ctrl_logic
.model ctrl_logic d_cosim simulation="$ROOT/build/ctrl/dahcorr_ctrl.so" delay=200p

* Inverted register outputs at dvdd
* The bridge drives the complement and the kit's inverters restore the sense. An inverter has half
* the transistors of a buffer, and every device is evaluated at each time point of a channel run.
Adrive [rst_d shift_d inp_a_d inp_b_d tie_d pull_d steer_d pre_en_d strobe_d tail_on_d swap_d
+ d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d code9_d code8_d code7_d code6_d code5_d code4_d
+ code3_d code2_d code1_d code0_d valid_d]
+ [%vd(rst_n dvss) %vd(shift_n dvss) %vd(inp_a_n dvss) %vd(inp_b_n dvss) %vd(tie_n dvss)
+ %vd(pull_n dvss) %vd(steer_n dvss) %vd(pre_en_n dvss) %vd(strobe_n dvss) %vd(tail_on_n dvss)
+ %vd(swap_n dvss) %vd(d9_n dvss) %vd(d8_n dvss) %vd(d7_n dvss) %vd(d6_n dvss) %vd(d5_n dvss)
+ %vd(d4_n dvss) %vd(d3_n dvss) %vd(d2_n dvss) %vd(d1_n dvss) %vd(d0_n dvss) %vd(code9_n dvss)
+ %vd(code8_n dvss) %vd(code7_n dvss) %vd(code6_n dvss) %vd(code5_n dvss) %vd(code4_n dvss)
+ %vd(code3_n dvss) %vd(code2_n dvss) %vd(code1_n dvss) %vd(code0_n dvss) %vd(valid_n dvss)]
+ ctrl_drive
.model ctrl_drive dac_bridge out_low={dvdd} out_high=0 out_undef={0.5*dvdd} t_rise=100p t_fall=100p

* Output drivers
Xrst rst rst_n dvdd dvss sg13g2_inv_2
Xshift shift shift_n dvdd dvss sg13g2_inv_2
Xinp_a inp_a inp_a_n dvdd dvss sg13g2_inv_2
Xinp_b inp_b inp_b_n dvdd dvss sg13g2_inv_2
Xtie tie tie_n dvdd dvss sg13g2_inv_2
Xpull pull pull_n dvdd dvss sg13g2_inv_2
Xsteer steer steer_n dvdd dvss sg13g2_inv_2
Xpre_en pre_en pre_en_n dvdd dvss sg13g2_inv_2
Xstrobe strobe strobe_n dvdd dvss sg13g2_inv_2
Xtail_on tail_on tail_on_n dvdd dvss sg13g2_inv_2
Xswap swap swap_n dvdd dvss sg13g2_inv_2

Xd9 d9 d9_n dvdd dvss sg13g2_inv_2
Xd8 d8 d8_n dvdd dvss sg13g2_inv_2
Xd7 d7 d7_n dvdd dvss sg13g2_inv_2
Xd6 d6 d6_n dvdd dvss sg13g2_inv_2
Xd5 d5 d5_n dvdd dvss sg13g2_inv_2
Xd4 d4 d4_n dvdd dvss sg13g2_inv_2
Xd3 d3 d3_n dvdd dvss sg13g2_inv_2
Xd2 d2 d2_n dvdd dvss sg13g2_inv_2
Xd1 d1 d1_n dvdd dvss sg13g2_inv_2
Xd0 d0 d0_n dvdd dvss sg13g2_inv_2

Xcode9 code9 code9_n dvdd dvss sg13g2_inv_2
Xcode8 code8 code8_n dvdd dvss sg13g2_inv_2
Xcode7 code7 code7_n dvdd dvss sg13g2_inv_2
Xcode6 code6 code6_n dvdd dvss sg13g2_inv_2
Xcode5 code5 code5_n dvdd dvss sg13g2_inv_2
Xcode4 code4 code4_n dvdd dvss sg13g2_inv_2
Xcode3 code3 code3_n dvdd dvss sg13g2_inv_2
Xcode2 code2 code2_n dvdd dvss sg13g2_inv_2
Xcode1 code1 code1_n dvdd dvss sg13g2_inv_2
Xcode0 code0 code0_n dvdd dvss sg13g2_inv_2
Xvalid valid valid_n dvdd dvss sg13g2_inv_2

.ends ctrl
