dahcorr over-range: zero input, full scale, X at twice the low-range peak, full scale again
.include channel.inc

* Inputs change at k = 62, while the plates sit at vref. Frame 0 only settles the
* bias. Frame 1 has the inputs at zero, frame 2 the low-range full-scale product after
* that in-range frame, frame 3 drives X to -300 mV with Y at +150 mV, and frame 4
* returns to the product of frame 2.
vxp xp_s 0 pwl(0 {vcm} 64.25u {vcm} 64.255u {vcm+0.075} 96.25u {vcm+0.075} 96.255u {vcm-0.15} 128.25u {vcm-0.15} 128.255u {vcm+0.075})
vxn xn_s 0 pwl(0 {vcm} 64.25u {vcm} 64.255u {vcm-0.075} 96.25u {vcm-0.075} 96.255u {vcm+0.15} 128.25u {vcm+0.15} 128.255u {vcm-0.075})
vyp yp_s 0 pwl(0 {vcm} 64.25u {vcm} 64.255u {vcm+0.075})
vyn yn_s 0 pwl(0 {vcm} 64.25u {vcm} 64.255u {vcm-0.075})
vrange range_s 0 0
vchop chop_s 0 0

.control
save v(dvdd) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 10n 159.5u

* frames 1 to 4, middle of k = 59, each with its product's sign
let signs = vector(4)
let signs[0] = 0
let signs[1] = 1
let signs[2] = -1
let signs[3] = 1
let frame = 1
foreach label zero full_in over full_after
  let t_code = 1.25e-6 + 32e-6 * frame + 29.75e-6
  let index = frame - 1
  let sign = signs[index]
  meas tran supply find v(dvdd) at=$&t_code
  meas tran level find v(valid) at=$&t_code
  set line = "$label $&sign $&supply $&level"
  foreach node code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
    meas tran bit find v($node) at=$&t_code
    set line = "$line $&bit"
  end
  echo "$line" >> codes.txt
  let frame = frame + 1
end
.endc
.end
