* dahcorr Gilbert cell switches: gate reset, input plates, Y swap, shift, steering and park
.subckt gilbert_switch xp xn yp yn vgc vref gxp gxn gyp gyn pxpa pxpb pxna pxnb pypa pypb pyna pynb
+ psh vcas pcas top out bal rst shift inp_a inp_b swap steer en avdd avss

* switch drivers on avdd; long first PMOS limits leakage when dvdd is the lower supply
XDR1P rst_n rst avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDR1N rst_n rst avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDR2P rst_p rst_n avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XDR2N rst_p rst_n avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDS1P shift_n shift avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDS1N shift_n shift avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDS2P shift_p shift_n avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XDS2N shift_p shift_n avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDA1P inpa_n inp_a avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDA1N inpa_n inp_a avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDA2P inpa_p inpa_n avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XDA2N inpa_p inpa_n avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB1P inpb_n inp_b avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB1N inpb_n inp_b avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB2P inpb_p inpb_n avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XDB2N inpb_p inpb_n avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDE1P en_n en avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDE1N en_n en avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDE2P en_p en_n avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XDE2N en_p en_n avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDW1P swap_n swap avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDW1N swap_n swap avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDW2P swap_p swap_n avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XDW2N swap_p swap_n avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* Y pin selects: the plates' own pins while swap is low, the opposite pins while it is high
* Each select is a NAND of the plate's enable with swap and an inverter, the same path for both
* states, so the normal and the swap switches close and open alike. swap changes only while the
* plates sit at vref, and the Y plates join their pins two gate delays after the X plates.
* Minimum devices, the NANDs' series NMOS twice as wide as one PMOS; each select drives only
* two switch gates of 0.5 or 1 um.
XYAN1P ya_own_n inpa_p avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XYAN2P ya_own_n swap_n avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XYAN1N ya_own_n inpa_p yan avss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XYAN2N yan swap_n avss avss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XYAIP ya_own_p ya_own_n avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XYAIN ya_own_p ya_own_n avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XYAS1P ya_swap_n inpa_p avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XYAS2P ya_swap_n swap_p avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XYAS1N ya_swap_n inpa_p yas avss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XYAS2N yas swap_p avss avss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XYASIP ya_swap_p ya_swap_n avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XYASIN ya_swap_p ya_swap_n avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XYBN1P yb_own_n inpb_p avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XYBN2P yb_own_n swap_n avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XYBN1N yb_own_n inpb_p ybn avss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XYBN2N ybn swap_n avss avss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XYBIP yb_own_p yb_own_n avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XYBIN yb_own_p yb_own_n avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XYBS1P yb_swap_n inpb_p avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XYBS2P yb_swap_n swap_p avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XYBS1N yb_swap_n inpb_p ybs avss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XYBS2N ybs swap_p avss avss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XYBSIP yb_swap_p yb_swap_n avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XYBSIN yb_swap_p yb_swap_n avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* bal parked at avdd while disabled
* With the tail off, bal, the top plate and the hold are held only by leakage, and the
* operating point at en low often fails to converge. A PMOS alone serves, as it switches
* to avdd, and its long channel leaks little when off.
XPARK bal en_p avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* gate reset to vgc: 1.5 um transmission gates, both halves near threshold at slow_cold
XRXPN gxp rst_p vgc avss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
XRXPP gxp rst_n vgc avdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
XRXNN gxn rst_p vgc avss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
XRXNP gxn rst_n vgc avdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
XRYPN gyp rst_p vgc avss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
XRYPP gyp rst_n vgc avdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
XRYNN gyn rst_p vgc avss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
XRYNP gyn rst_n vgc avdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
* cascode gate reset; the lift is undone at k = 60, so little is left to remove
XRCN vcas rst_p vgc avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XRCP vcas rst_n vgc avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* shift plate: vgc while low, avss while high
XSHVN psh shift_n vgc avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XSHVP psh shift_p vgc avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XSHGN psh shift_p avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* cascode lift plate: avss while shift is low, vref while high
* The plate swings by vref and not by avdd, so the X drains are lifted the same step
* above the X sources at every supply. At slow_cold the PMOS of the gate has only
* vref of drive and adds little, so the NMOS sets the settling.
* 4 um NMOS: plate within 1% of vref 20 ns after shift at slow_cold
XKVN pcas shift_p vref avss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* 2 um PMOS: kept small, as it has little drive at vref and loads shift_n
XKVP pcas shift_n vref avdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* 1 um NMOS to avss: full avdd of drive, settles within 10 ns
XKGN pcas shift_n avss avss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* lift trim: 1.47 pF beside the core's 300 fF lift unit, against the seven grounded
* units and the cascode gates, lifts vcas by 0.44 of the plate's swing, 0.22 V
XCKT vcas pcas cap_cmim w=31.3u l=31.3u

* X plates: pin while selected, vref otherwise
XIXPAN pxpa inpa_p xp avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XIXPAP pxpa inpa_n xp avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XVXPAN pxpa inpa_n vref avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XVXPAP pxpa inpa_p vref avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XIXPBN pxpb inpb_p xp avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XIXPBP pxpb inpb_n xp avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XVXPBN pxpb inpb_n vref avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XVXPBP pxpb inpb_p vref avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XIXNAN pxna inpa_p xn avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XIXNAP pxna inpa_n xn avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XVXNAN pxna inpa_n vref avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XVXNAP pxna inpa_p vref avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XIXNBN pxnb inpb_p xn avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XIXNBP pxnb inpb_n xn avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XVXNBN pxnb inpb_n vref avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XVXNBP pxnb inpb_p vref avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* Y plates: own pin, opposite pin with swap high, vref while the plate is off
* The swap switches have the sizes of the own-pin ones, so both states inject alike.
XIYPAN pypa ya_own_p yp avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XIYPAP pypa ya_own_n yp avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XWYPAN pypa ya_swap_p yn avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XWYPAP pypa ya_swap_n yn avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XVYPAN pypa inpa_n vref avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XVYPAP pypa inpa_p vref avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XIYPBN pypb yb_own_p yp avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XIYPBP pypb yb_own_n yp avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XWYPBN pypb yb_swap_p yn avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XWYPBP pypb yb_swap_n yn avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XVYPBN pypb inpb_n vref avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XVYPBP pypb inpb_p vref avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XIYNAN pyna ya_own_p yn avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XIYNAP pyna ya_own_n yn avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XWYNAN pyna ya_swap_p yp avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XWYNAP pyna ya_swap_n yp avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XVYNAN pyna inpa_n vref avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XVYNAP pyna inpa_p vref avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XIYNBN pynb yb_own_p yn avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XIYNBP pynb yb_own_n yn avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XWYNBN pynb yb_swap_p yp avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XWYNBP pynb yb_swap_n yp avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XVYNBN pynb inpb_n vref avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XVYNBP pynb inpb_p vref avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* steering, break before make: each side closes only after the other's
* enable has passed two slow inverters
XST1P st_n steer avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XST1N st_n steer avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XST2P st_p st_n avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XST2N st_p st_n avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* top_on = nor(st_n, bal_dly)
XNT1P nt1 st_n avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XNT2P top_on bal_dly nt1 avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XNT1N top_on st_n avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XNT2N top_on bal_dly avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* bal_on = nor(st_p, top_dly)
XNB1P nb1 st_p avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XNB2P bal_on top_dly nb1 avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XNB1N bal_on st_p avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XNB2N bal_on top_dly avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* delay inverters, l = 1 um for a few ns of dead time
XLT1P top_off top_on avdd avdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XLT1N top_off top_on avss avss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XLT2P top_dly top_off avdd avdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XLT2N top_dly top_off avss avss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XLB1P bal_off bal_on avdd avdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XLB1N bal_off bal_on avss avss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XLB2P bal_dly bal_off avdd avdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XLB2N bal_dly bal_off avss avss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* steering switches, 1 um: under 10 kohm, leakage far below an LSB per frame
XSTN out top_on top avss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XSTP out top_off top avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XSBN out bal_on bal avss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XSBP out bal_off bal avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends gilbert_switch
