dahcorr integrator leak: output resistance of the cell in the window and the top-plate capacitance
.include ../ip/dahcorr.spice

.param tck=500n vgc=0.55 vcm=0.5 ypeak=0.15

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

* X at zero, Y at full scale, through 1 kohm
vxp xp_s 0 {vcm}
vxn xn_s 0 {vcm}
vyp yp_s 0 {vcm + ypeak/2}
vyn yn_s 0 {vcm - ypeak/2}
rxp xp_s xp 1k
rxn xn_s xn 1k
ryp yp_s yp 1k
ryn yn_s yn 1k

* frame controls on dvdd with 5 ns edges, into the window at k = 8
vrst rst_s 0 pwl(0 {dvdd} {4*tck} {dvdd} {4*tck+5n} 0)
vsh shift_s 0 pwl(0 0 {5*tck} 0 {5*tck+5n} {dvdd})
vinp inp_s 0 pwl(0 0 {6*tck} 0 {6*tck+5n} {dvdd})
vtie tie_s 0 pwl(0 {dvdd} {7*tck} {dvdd} {7*tck+5n} 0)
vstr steer_s 0 {dvdd}
vhi hi_s 0 {dvdd}
rrst rst_s rst 1k
rsh shift_s shift 1k
rinp inp_s inp 1k
rtie tie_s tie 1k
rstr steer_s steer 1k
rhi hi_s hi 1k
vlow low 0 0

* tail and cell, the top plate forced to bal, then bal + 50 mV, then bal - 50 mV
Xtail ib tail hi avdd 0 tail
Xcell xp xn yp yn vgc vref tail top bal rst shift inp inp 0 steer hi avdd 0 gilbert
vstep step 0 pwl(0 0 {10*tck} 0 {10*tck+5n} 0.05 {14*tck} 0.05 {14*tck+5n} -0.05)
* The forcing source returns its current to ground: a source between top and bal would
* feed it into the mirror diode and halve the conductance that it reads.
btop top 0 v=v(bal)+v(step)

* top plate of a second channel: CDAC at midscale, idle preamp and the wire, charged by 100 nA
* from k = 8
Xdac plate bal2 vref tie low hi low low low low low low low low low avdd 0 cdac
Xpre plate bal2 vref tie low low ib outp outn avdd 0 preamp
vbal2 bal2 0 {vdd - 0.45}
cwire plate 0 100f
icharge 0 plate pwl(0 0 {8*tck} 0 {8*tck+5n} 100n)

.control
save v(top) v(bal) i(btop) v(plate)
tran 5n 9u
meas tran i_mid find i(btop) at=4.95u
meas tran i_up find i(btop) at=6.95u
meas tran i_down find i(btop) at=8.95u
meas tran v_up find v(top) at=6.95u
meas tran v_down find v(top) at=8.95u
meas tran bal_mid find v(bal) at=4.95u
meas tran plate_a find v(plate) at=4.5u
meas tran plate_b find v(plate) at=6.5u
let g_up = (i_mid - i_up) / 0.05
let g_down = (i_down - i_mid) / 0.05
let g_worst = g_up
if g_down gt g_up
  let g_worst = g_down
end
let ctop_pf = 1e12 * 100e-9 * 2e-6 / (plate_b - plate_a)
let ro_up_meg = 1e-6 / g_up
let ro_down_meg = 1e-6 / g_down
let tau_us = 1e6 * ctop_pf * 1e-12 / g_worst
echo "bal_v = $&bal_mid"
echo "ro_up_meg = $&ro_up_meg"
echo "ro_down_meg = $&ro_down_meg"
echo "ctop_pf = $&ctop_pf"
echo "tau_us = $&tau_us"
.endc
.end
