dahcorr Gilbert core: X divider ratio, X gate capacitance and gate balance
.include ../ip/gilbert_core.spice

.param vgx=0.55 vgy=0.44 vcas=0.69 vout=0.7

* supplies, references and the tail current
vavdd avdd 0 {vdd}
vavss avss 0 0
vplate plate_s 0 {vref}
rplate plate_s plate 50
vvgc vgc 0 {vref}
vvgx vgx 0 {vgx}
vvgy vgy 0 {vgy}
vvcas vcas_s 0 {vcas}
vvout out 0 {vout}

* Four copies of the core, one for each drive, so that one AC run gives every figure.
* xratio has its X plates driven in antiphase, xanti its X gates, and xalonep and
* xalonen one X gate each, the partner left on its 10 Gohm hold.
.subckt held_core gxp gxn pxpa pxpb pxna pxnb plate vgc vgx vgy vcas_s avdd avss out
xcore gxp gxn gyp gyn pxpa pxpb pxna pxnb plate plate plate plate avss vgc
+ vcas avdd tail out bal avdd avss gilbert_core
rgxp gxp vgx 10g
rgxn gxn vgx 10g
rgyp gyp vgy 10g
rgyn gyn vgy 10g
rvcas vcas vcas_s 10g
itail tail avss {ibias}
.ends held_core

xratio ratio_gxp ratio_gxn ratio_pxp ratio_pxp ratio_pxn ratio_pxn plate vgc vgx vgy vcas_s avdd avss out held_core
vratio_p ratio_pxp_s 0 dc {vref} ac 1
vratio_n ratio_pxn_s 0 dc {vref} ac 1 180
rratio_p ratio_pxp_s ratio_pxp 1k
rratio_n ratio_pxn_s ratio_pxn 1k

xanti anti_gxp anti_gxn plate plate plate plate plate vgc vgx vgy vcas_s avdd avss out held_core
ianti_p 0 anti_gxp dc 0 ac 1
ianti_n 0 anti_gxn dc 0 ac 1 180

xalonep alonep_gxp alonep_gxn plate plate plate plate plate vgc vgx vgy vcas_s avdd avss out held_core
ialone_p 0 alonep_gxp dc 0 ac 1

xalonen alonen_gxp alonen_gxn plate plate plate plate plate vgc vgx vgy vcas_s avdd avss out held_core
ialone_n 0 alonen_gxn dc 0 ac 1

.control
ac lin 1 10k 10k
let w = 2 * pi * 10e3

* ratio from the differential gate swing, capacitance from 1 A of injected current
let c1_ct_x = mag(v(ratio_gxp) - v(ratio_gxn)) / 2
let ct_x_pf = 1e12 / (w * mag(v(anti_gxp) - v(anti_gxn)) / 2)
let ct_p = 1 / (w * mag(v(alonep_gxp)))
let ct_n = 1 / (w * mag(v(alonen_gxn)))
let gate_mismatch_ff = 1e15 * abs(ct_p - ct_n)
print c1_ct_x
print ct_x_pf
print gate_mismatch_ff
.endc
.end
