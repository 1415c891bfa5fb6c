dahcorr chop: chopped pairs with X at the peak and Y at zero, then at ++ and +-
.include channel.inc

* chop is high from the start, so frame 0 settles the bias swapped, frame 1 cannot
* pair with it, and frames 2, 4 and 6 are the swapped halves of the judged pairs.
* Inputs change at k = 62, while the plates sit at vref. Frame 3 pairs the X-only
* inputs with ++ and frame 5 pairs ++ with +-, so neither is judged.
vxp xp_s 0 {vcm+0.075}
vxn xn_s 0 {vcm-0.075}
vyp yp_s 0 pwl(0u {vcm} 96.25u {vcm} 96.255u {vcm+0.075} 160.25u {vcm+0.075} 160.255u {vcm-0.075})
vyn yn_s 0 pwl(0u {vcm} 96.25u {vcm} 96.255u {vcm-0.075} 160.25u {vcm-0.075} 160.255u {vcm+0.075})
vrange range_s 0 0
vchop chop_s 0 pwl(0 0 200n {dvdd})

.control
save v(dvdd) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 10n 223.5u

* valid of frame 1, which must stay low
let t_code = 1.25e-6 + 32e-6 + 29.75e-6
meas tran supply find v(dvdd) at=$&t_code
meas tran level find v(valid) at=$&t_code
echo "frame1 $&supply $&level" >> unpaired.txt

* judged pairs, middle of k = 59
let signs = vector(3)
let signs[0] = 0
let signs[1] = 1
let signs[2] = -1
let index = 0
foreach label x_only pos neg
  let frame = 2 + 2 * index
  let t_code = 1.25e-6 + 32e-6 * frame + 29.75e-6
  let sign = signs[index]
  meas tran supply find v(dvdd) at=$&t_code
  meas tran level find v(valid) at=$&t_code
  set line = "$label $&sign $&supply $&level"
  foreach node code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
    meas tran bit find v($node) at=$&t_code
    set line = "$line $&bit"
  end
  echo "$line" >> codes.txt
  let index = index + 1
end
.endc
.end
