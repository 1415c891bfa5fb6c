* dahcorr floating-gate Gilbert cell: drawn core and its switches
.include gilbert_core.spice
.include gilbert_switch.spice

.subckt gilbert xp xn yp yn vgc vref tail top bal rst shift inp_a inp_b swap steer en avdd avss

Xcore gxp gxn gyp gyn pxpa pxpb pxna pxnb pypa pypb pyna pynb psh vgc vcas pcas tail out bal
+ avdd avss gilbert_core
Xswitch xp xn yp yn vgc vref gxp gxn gyp gyn pxpa pxpb pxna pxnb pypa pypb pyna pynb psh vcas pcas
+ top out bal rst shift inp_a inp_b swap steer en avdd avss gilbert_switch

* routes between the drawn core and the switches, about 30 um for each gate and
* 100 um for out and bal
CWGXP gxp avss 3f
CWGXN gxn avss 3f
CWGYP gyp avss 3f
CWGYN gyn avss 3f
CWOUT out avss 10f
CWBAL bal avss 10f
.ends gilbert
