dahcorr sequence: zero input, full scale, over range and recovery, chopped pairs
.include channel.inc

* Inputs and chop change at k = 62, while the plates sit at vref, and range stays low.
* Frame 0 only settles the bias.
*   1 zero        inputs at zero
*   2 full_in     ++ at the low-range peak, after an in-range frame
*   3 pos         ++ swapped, chop high: pairs with frame 2
*   4 over        X at -300 mV, twice the peak, chop low again
*   5 full_after  ++, after the over-range frame
*   6 neg_first   +-
*   7 neg         +- swapped, chop high from here on: pairs with frame 6
*   8 mixed       X alone, not swapped: pairs with the +- frame 7, not judged
*   9 x_only      X alone, swapped: pairs with frame 8, so the swap switches' injection shows
vxp xp_s 0 pwl(0 {vcm} 64.25u {vcm} 64.255u {vcm+0.075} 128.25u {vcm+0.075} 128.255u {vcm-0.15} 160.25u {vcm-0.15} 160.255u {vcm+0.075})
vxn xn_s 0 pwl(0 {vcm} 64.25u {vcm} 64.255u {vcm-0.075} 128.25u {vcm-0.075} 128.255u {vcm+0.15} 160.25u {vcm+0.15} 160.255u {vcm-0.075})
vyp yp_s 0 pwl(0 {vcm} 64.25u {vcm} 64.255u {vcm+0.075} 192.25u {vcm+0.075} 192.255u {vcm-0.075} 256.25u {vcm-0.075} 256.255u {vcm})
vyn yn_s 0 pwl(0 {vcm} 64.25u {vcm} 64.255u {vcm-0.075} 192.25u {vcm-0.075} 192.255u {vcm+0.075} 256.25u {vcm+0.075} 256.255u {vcm})
vrange range_s 0 0
vchop chop_s 0 pwl(0 0 96.25u 0 96.255u {dvdd} 128.25u {dvdd} 128.255u 0 224.25u 0 224.255u {dvdd})

.control
save v(dvdd) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 10n 319.5u 0 20n

* frames 1 to 9, middle of k = 59, each with its product's sign
let signs = vector(9)
let signs[0] = 0
let signs[1] = 1
let signs[2] = 1
let signs[3] = -1
let signs[4] = 1
let signs[5] = -1
let signs[6] = -1
let signs[7] = 0
let signs[8] = 0
let frame = 1
foreach label zero full_in pos over full_after neg_first neg mixed x_only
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
