dahcorr correlation: DC full scale, then in-phase and quadrature 50 kHz sines
.include channel.inc

* Frames 0 and 1 hold X and Y at the low-range peak. From k = 62 of frame 1 both
* become 50 kHz sines of the same peak, one period a window, in phase for frame 2;
* Y moves to quadrature at k = 62 of frame 2, while the plates sit at vref.
.param peak=0.15 freq=50k t_dc=64.25u t_quad=96.25u t_window=69.25u
bxp xp_s 0 v = {vcm} + {peak/2} * (time < {t_dc} ? 1 : sin(2*pi*{freq}*(time - {t_window})))
bxn xn_s 0 v = {vcm} - {peak/2} * (time < {t_dc} ? 1 : sin(2*pi*{freq}*(time - {t_window})))
byp yp_s 0 v = {vcm} + {peak/2} * (time < {t_dc} ? 1 : time < {t_quad} ? sin(2*pi*{freq}*(time - {t_window})) : cos(2*pi*{freq}*(time - {t_window})))
byn yn_s 0 v = {vcm} - {peak/2} * (time < {t_dc} ? 1 : time < {t_quad} ? sin(2*pi*{freq}*(time - {t_window})) : cos(2*pi*{freq}*(time - {t_window})))
vrange range_s 0 0
vchop chop_s 0 0

.control
save v(dvdd) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 10n 127.5u

* frames 1 to 3, middle of k = 59
let frame = 1
foreach label dc sin quad
  let t_code = 1.25e-6 + 32e-6 * frame + 29.75e-6
  meas tran supply find v(dvdd) at=$&t_code
  meas tran level find v(valid) at=$&t_code
  set line = "$label 1 $&supply $&level"
  foreach node code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
    meas tran bit find v($node) at=$&t_code
    set line = "$line $&bit"
  end
  echo "$line" >> codes.txt
  let frame = frame + 1
end
.endc
.end
