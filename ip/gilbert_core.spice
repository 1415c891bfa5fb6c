* dahcorr Gilbert core: the matched devices, gate dividers and cascode bias
.subckt gilbert_core gxp gxn gyp gyn pxpa pxpb pxna pxnb pypa pypb pyna pynb psh vgc
+ vcas pcas tail out bal avdd avss

* Y pair, lower: 24 um2 each, its offset is multiplied by tanh(ax) at X zero
XM1 sy1 gyp tail avss sg13_lv_nmos w=12u l=2u ng=2 as=1.8p ad=1.8p ps=15.6u pd=15.6u
XM2 sy2 gyn tail avss sg13_lv_nmos w=12u l=2u ng=2 as=1.8p ad=1.8p ps=15.6u pd=15.6u

* X pairs, gates shared: 192 um2 each for 0.28 mV sigma, deep weak inversion at 125 nA.
* The sum of the two pairs' offsets times tanh(ay) follows Y, so chopping leaves it:
* 2.4 LSB sigma at tt with Y at full scale, where 48 um2 devices left 6.5 LSB.
* W/L stays 12, so VGS and the headroom stay as they were.
XM3 dxb gxp sy1 avss sg13_lv_nmos w=48u l=4u ng=8 as=7.2p ad=7.2p ps=60u pd=60u
XM4 dxo gxn sy1 avss sg13_lv_nmos w=48u l=4u ng=8 as=7.2p ad=7.2p ps=60u pd=60u
XM5 dxb gxn sy2 avss sg13_lv_nmos w=48u l=4u ng=8 as=7.2p ad=7.2p ps=60u pd=60u
XM6 dxo gxp sy2 avss sg13_lv_nmos w=48u l=4u ng=8 as=7.2p ad=7.2p ps=60u pd=60u

* cascodes: the X devices alone give about 3.5 Mohm at out, a 50 us leak on the
* top plate; the cascode lifts it past 30 Mohm. Twice the X devices' W/L at twice
* their current, so the X drains sit about vcas - vgc above the X sources.
XM9 bal vcas dxb avss sg13_lv_nmos w=24u l=1u ng=4 as=3.6p ad=3.6p ps=30u pd=30u
XM10 out vcas dxo avss sg13_lv_nmos w=24u l=1u ng=4 as=3.6p ad=3.6p ps=30u pd=30u

* PMOS mirror: 120 um2; W/L of 4.8 leaves VSG near 0.40 V at slow_cold for the
* cascode's room and near 0.25 V at fast_hot for the upward swing
XM7 bal bal avdd avdd sg13_lv_pmos w=24u l=5u ng=4 as=3.6p ad=3.6p ps=31.2u pd=31.2u
XM8 out bal avdd avdd sg13_lv_pmos w=24u l=5u ng=4 as=3.6p ad=3.6p ps=31.2u pd=31.2u

* gate dividers of one 14.15 um unit (about 300 fF)
* X gate: C1a 1, C1b 3, C2 13 units, so C1/CT is near 0.2 with the gate and wiring.
* Y gate: C1a 1, C1b 3, C2 7, shift 3 units, C1/CT near 0.28, which lifts the gain
* and lowers the X-referred noise.

* gxp
XCxpA0 gxp pxpa cap_cmim w=14.15u l=14.15u
XCxpB0 gxp pxpb cap_cmim w=14.15u l=14.15u
XCxpB1 gxp pxpb cap_cmim w=14.15u l=14.15u
XCxpB2 gxp pxpb cap_cmim w=14.15u l=14.15u
XCxpV0 gxp vgc cap_cmim w=14.15u l=14.15u
XCxpV1 gxp vgc cap_cmim w=14.15u l=14.15u
XCxpV2 gxp vgc cap_cmim w=14.15u l=14.15u
XCxpV3 gxp vgc cap_cmim w=14.15u l=14.15u
XCxpV4 gxp vgc cap_cmim w=14.15u l=14.15u
XCxpV5 gxp vgc cap_cmim w=14.15u l=14.15u
XCxpV6 gxp vgc cap_cmim w=14.15u l=14.15u
XCxpV7 gxp vgc cap_cmim w=14.15u l=14.15u
XCxpV8 gxp vgc cap_cmim w=14.15u l=14.15u
XCxpV9 gxp vgc cap_cmim w=14.15u l=14.15u
XCxpV10 gxp vgc cap_cmim w=14.15u l=14.15u
XCxpV11 gxp vgc cap_cmim w=14.15u l=14.15u
XCxpV12 gxp vgc cap_cmim w=14.15u l=14.15u

* gxn
XCxnA0 gxn pxna cap_cmim w=14.15u l=14.15u
XCxnB0 gxn pxnb cap_cmim w=14.15u l=14.15u
XCxnB1 gxn pxnb cap_cmim w=14.15u l=14.15u
XCxnB2 gxn pxnb cap_cmim w=14.15u l=14.15u
XCxnV0 gxn vgc cap_cmim w=14.15u l=14.15u
XCxnV1 gxn vgc cap_cmim w=14.15u l=14.15u
XCxnV2 gxn vgc cap_cmim w=14.15u l=14.15u
XCxnV3 gxn vgc cap_cmim w=14.15u l=14.15u
XCxnV4 gxn vgc cap_cmim w=14.15u l=14.15u
XCxnV5 gxn vgc cap_cmim w=14.15u l=14.15u
XCxnV6 gxn vgc cap_cmim w=14.15u l=14.15u
XCxnV7 gxn vgc cap_cmim w=14.15u l=14.15u
XCxnV8 gxn vgc cap_cmim w=14.15u l=14.15u
XCxnV9 gxn vgc cap_cmim w=14.15u l=14.15u
XCxnV10 gxn vgc cap_cmim w=14.15u l=14.15u
XCxnV11 gxn vgc cap_cmim w=14.15u l=14.15u
XCxnV12 gxn vgc cap_cmim w=14.15u l=14.15u

* gyp
XCypA0 gyp pypa cap_cmim w=14.15u l=14.15u
XCypB0 gyp pypb cap_cmim w=14.15u l=14.15u
XCypB1 gyp pypb cap_cmim w=14.15u l=14.15u
XCypB2 gyp pypb cap_cmim w=14.15u l=14.15u
XCypV0 gyp vgc cap_cmim w=14.15u l=14.15u
XCypV1 gyp vgc cap_cmim w=14.15u l=14.15u
XCypV2 gyp vgc cap_cmim w=14.15u l=14.15u
XCypV3 gyp vgc cap_cmim w=14.15u l=14.15u
XCypV4 gyp vgc cap_cmim w=14.15u l=14.15u
XCypV5 gyp vgc cap_cmim w=14.15u l=14.15u
XCypV6 gyp vgc cap_cmim w=14.15u l=14.15u
XCypS0 gyp psh cap_cmim w=14.15u l=14.15u
XCypS1 gyp psh cap_cmim w=14.15u l=14.15u
XCypS2 gyp psh cap_cmim w=14.15u l=14.15u

* gyn
XCynA0 gyn pyna cap_cmim w=14.15u l=14.15u
XCynB0 gyn pynb cap_cmim w=14.15u l=14.15u
XCynB1 gyn pynb cap_cmim w=14.15u l=14.15u
XCynB2 gyn pynb cap_cmim w=14.15u l=14.15u
XCynV0 gyn vgc cap_cmim w=14.15u l=14.15u
XCynV1 gyn vgc cap_cmim w=14.15u l=14.15u
XCynV2 gyn vgc cap_cmim w=14.15u l=14.15u
XCynV3 gyn vgc cap_cmim w=14.15u l=14.15u
XCynV4 gyn vgc cap_cmim w=14.15u l=14.15u
XCynV5 gyn vgc cap_cmim w=14.15u l=14.15u
XCynV6 gyn vgc cap_cmim w=14.15u l=14.15u
XCynS0 gyn psh cap_cmim w=14.15u l=14.15u
XCynS1 gyn psh cap_cmim w=14.15u l=14.15u
XCynS2 gyn psh cap_cmim w=14.15u l=14.15u

* cascode gate: reset to vgc, then lifted when pcas rises from avss to vref, by
* 0.22 V with the trim in the switch block
XCK0 vcas pcas cap_cmim w=14.15u l=14.15u
XCG0 vcas avss cap_cmim w=14.15u l=14.15u
XCG1 vcas avss cap_cmim w=14.15u l=14.15u
XCG2 vcas avss cap_cmim w=14.15u l=14.15u
XCG3 vcas avss cap_cmim w=14.15u l=14.15u
XCG4 vcas avss cap_cmim w=14.15u l=14.15u
XCG5 vcas avss cap_cmim w=14.15u l=14.15u
XCG6 vcas avss cap_cmim w=14.15u l=14.15u
.ends gilbert_core
