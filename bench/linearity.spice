dahcorr linearity: tail, cell and CDAC, one window a level
.include ../ip/dahcorr.spice

.param tck=500n vgc=0.55 vcm=0.5 xpeak=0.15 ypeak=0.15 level=0

* supplies and host references
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref_src vref_s 0 {vref}
rref vref_s vref 50
cref vref 0 100p
vgc_src vgc_s 0 {vgc}
rgc vgc_s vgc 1k
cgc vgc 0 100p
iib dvdd ib {ibias}
rib ib 0 1g

* X at the level, Y at full scale, through 1 kohm
vxp xp_s 0 {vcm + level*xpeak/2}
vxn xn_s 0 {vcm - level*xpeak/2}
vyp yp_s 0 {vcm + ypeak/2}
vyn yn_s 0 {vcm - ypeak/2}
rxp xp_s xp 1k
rxn xn_s xn 1k
ryp yp_s yp 1k
ryn yn_s yn 1k

* frame controls on dvdd with 5 ns edges: reset k 0-3, shift from 5, plates from 6,
* release from 7, window 8-47
vrst rst_s 0 pwl(0 {dvdd} {4*tck} {dvdd} {4*tck+5n} 0)
vsh shift_s 0 pwl(0 0 {5*tck} 0 {5*tck+5n} {dvdd})
vinp inp_s 0 pwl(0 0 {6*tck} 0 {6*tck+5n} {dvdd})
vtie tie_s 0 pwl(0 {dvdd} {7*tck} {dvdd} {7*tck+5n} 0)
vstr steer_s 0 pwl(0 0 {8*tck} 0 {8*tck+5n} {dvdd} {48*tck} {dvdd} {48*tck+5n} 0)
vhi hi_s 0 {dvdd}
rrst rst_s rst 1k
rsh shift_s shift 1k
rinp inp_s inp 1k
rtie tie_s tie 1k
rstr steer_s steer 1k
rhi hi_s hi 1k
vlow low 0 0

* tail, cell, CDAC at midscale, and the idle preamp on the top plate
Xtail ib tail hi avdd 0 tail
Xcell xp xn yp yn vgc vref tail top bal rst shift inp inp 0 steer hi avdd 0 gilbert
Xdac top bal vref tie low hi low low low low low low low low low avdd 0 cdac
Xpre top bal vref tie low low ib outp outn avdd 0 preamp

.control
save v(top) v(bal) v(avdd)
let swing_max = 0
let vsd_min = 10
foreach lev -1 -0.8 -0.6 -0.4 -0.2 0 0.2 0.4 0.6 0.8 1
  alterparam level = $lev
  reset
  tran 5n 24.1u
  meas tran top_start find v(top) at=3.9u
  meas tran top_end find v(top) at=24.05u
  meas tran avdd_late find v(avdd) at=23.95u
  meas tran top_late find v(top) at=23.95u
  let vsd_end = avdd_late - top_late
  let swing = top_end - top_start
  let x = $lev * 0.15
  echo "$&x $&swing" >> linearity.txt
  if abs(swing) gt swing_max
    let swing_max = abs(swing)
  end
  if vsd_end lt vsd_min
    let vsd_min = vsd_end
  end
end
let swing_mv = 1000 * swing_max
let m8_vsd_mv = 1000 * vsd_min
echo "swing_mv = $&swing_mv"
echo "m8_vsd_mv = $&m8_vsd_mv"
.endc
.end
