dahcorr chop: chopped pairs at ++ and +- formed as chop rises, then X alone with chop held
.include channel.inc

* Inputs and chop change at k = 62, while the plates sit at vref, and range stays low.
* Frame 0 only settles the bias.
*   1 pos_first   ++
*   2 pos         ++ swapped, chop high: pairs with frame 1
*   3 neg_first   +-, chop low again
*   4 neg         +- swapped, chop high from here on: pairs with frame 3
*   5 mixed       X alone, not swapped: pairs with the +- frame 4, not judged
*   6 x_only      X alone, swapped: pairs with frame 5, so the swap switches' injection shows
vxp xp_s 0 {vcm+0.075}
vxn xn_s 0 {vcm-0.075}
vyp yp_s 0 pwl(0 {vcm+0.075} 96.25u {vcm+0.075} 96.255u {vcm-0.075} 160.25u {vcm-0.075} 160.255u {vcm})
vyn yn_s 0 pwl(0 {vcm-0.075} 96.25u {vcm-0.075} 96.255u {vcm+0.075} 160.25u {vcm+0.075} 160.255u {vcm})
vrange range_s 0 0
vchop chop_s 0 pwl(0 0 64.25u 0 64.255u {dvdd} 96.25u {dvdd} 96.255u 0 128.25u 0 128.255u {dvdd})

.control
save v(dvdd) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 10n 223.5u

* frames 1 to 6, middle of k = 59, each with its product's sign
let signs = vector(6)
let signs[0] = 1
let signs[1] = 1
let signs[2] = -1
let signs[3] = -1
let signs[4] = 0
let signs[5] = 0
let frame = 1
foreach label pos_first pos neg_first neg mixed x_only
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
