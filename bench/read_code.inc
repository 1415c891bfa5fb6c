* Settling frame, then the code of frame 1, read in the middle of k = 59

.control
save v(dvdd) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 10n 63.5u

let t_code = 1.25e-6 + 32e-6 + 29.75e-6
meas tran supply find v(dvdd) at=$&t_code
meas tran level find v(valid) at=$&t_code
set line = "frame1 0 $&supply $&level"
foreach node code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
  meas tran bit find v($node) at=$&t_code
  set line = "$line $&bit"
end
echo "$line" >> codes.txt
.endc
