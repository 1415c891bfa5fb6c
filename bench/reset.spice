dahcorr gate reset from 0.2 V off vgc
.include ../ip/dahcorr.spice

* supplies and host references
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref_src vref_s 0 {vref}
rref vref_s vref 50
cref vref 0 100p
vgc_src vgc_s 0 0.55
rgc vgc_s vgc 1k
cgc vgc 0 100p
iib dvdd ib {ibias}
rib ib 0 1g

* inputs at the common mode through 1 kohm
vx_src xs 0 0.5
rxp xs xp 1k
rxn xs xn 1k
ryp xs yp 1k
ryn xs yn 1k

* controls from dvdd with 5 ns edges, reset for four clocks
vrst rst_s 0 pwl(0 {dvdd} 2u {dvdd} 2.005u 0)
rrst rst_s rst 1k
vlow low 0 0
vhigh high_s 0 {dvdd}
rhigh high_s high 1k

Xtail ib tail high avdd 0 tail
Xcell xp xn yp yn vgc vref tail top bal rst low low low low low high avdd 0 gilbert
Xdac top bal vref high low low low low low low low low low low low avdd 0 cdac

* gates start 0.2 V either side of vgc
.ic v(xcell.gxp)=0.75 v(xcell.gxn)=0.35 v(xcell.gyp)=0.35 v(xcell.gyn)=0.75

.control
save v(vgc) v(xcell.gxp) v(xcell.gxn) v(xcell.gyp) v(xcell.gyn)
tran 2n 2u
meas tran gxp_start find v(xcell.gxp) at=1n
meas tran gyp_start find v(xcell.gyp) at=1n
let gate_start_mv = 1000 * min(abs(gxp_start - 0.55), abs(gyp_start - 0.55))
echo "gate_start_mv = $&gate_start_mv"
meas tran vgc_end find v(vgc) at=1.99u
meas tran gxp_end find v(xcell.gxp) at=1.99u
meas tran gxn_end find v(xcell.gxn) at=1.99u
meas tran gyp_end find v(xcell.gyp) at=1.99u
meas tran gyn_end find v(xcell.gyn) at=1.99u
let errors = abs(vector(4))
let errors[0] = abs(gxp_end - vgc_end)
let errors[1] = abs(gxn_end - vgc_end)
let errors[2] = abs(gyp_end - vgc_end)
let errors[3] = abs(gyn_end - vgc_end)
let gate_error_mv = 1000 * vecmax(errors)
echo "gate_error_mv = $&gate_error_mv"
.endc
.end
