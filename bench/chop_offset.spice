dahcorr chopped offset: a normal and a swapped frame, X at zero, Y at the low-range peak
.include channel.inc

* chop rises at k = 62 of frame 1, so frame 2 is swapped and pairs with frame 1
vxp xp_s 0 {vcm}
vxn xn_s 0 {vcm}
vyp yp_s 0 {vcm+0.075}
vyn yn_s 0 {vcm-0.075}
vrange range_s 0 0
vchop chop_s 0 pwl(0 0 64.25u 0 64.255u {dvdd})

.control
save v(dvdd) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 10n 95.5u

* frames 1 and 2, middle of k = 59
let frame = 1
foreach label normal chopped
  let t_code = 1.25e-6 + 32e-6 * frame + 29.75e-6
  meas tran supply find v(dvdd) at=$&t_code
  meas tran level find v(valid) at=$&t_code
  set line = "$label 0 $&supply $&level"
  foreach node code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
    meas tran bit find v($node) at=$&t_code
    set line = "$line $&bit"
  end
  echo "$line" >> codes.txt
  let frame = frame + 1
end
.endc
.end
