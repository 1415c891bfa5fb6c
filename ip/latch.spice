* StrongARM latch with SR output latch

.subckt latch inp inn strobe q avdd avss

* Strobe buffer on avdd
* Long first PMOS, because a high strobe from dvdd may sit below avdd.
XB1 strobeb strobe avdd avdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XB2 strobeb strobe avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XB3 clock strobeb avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XB4 clock strobeb avss avss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Clocked tail
* The long limiter works in triode with its gate on avdd, so clock drives only the
* small switch. It holds the pair near 2.7 to 6.6 uA a side over the corners.
XM0 tail clock avss avss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM7 source avdd tail avss sg13_lv_nmos w=0.5u l=6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Input pair
* W/L of 10 keeps I/gm near 60 mV at fast_hot, so the integration noise stays low.
* The area, 0.9 um2 per device and about 5.8 mV sigma of pair offset, is bounded by
* kickback. After a decision the pair's gate charge is drawn from the preamp outputs,
* and a larger pair pushes the preamp's pair into triode at fast_hot.
XM1 drainp inp source avss sg13_lv_nmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM2 drainn inn source avss sg13_lv_nmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* Drain capacitors, 24 fF
* They set the integration time, and with it the input noise.
XCP drainp avss cap_cmim w=4u l=4u
XCN drainn avss cap_cmim w=4u l=4u

* Regenerating node capacitors, 20 fF
* They hold the kick of the reset switches and the clock edge to about 15 mV above avdd,
* where the bare 5 fF nodes floated 80 mV above it with the PMOS pair reversed. They also
* slow the onset of regeneration, which ngspice crossed in one 1 ns step at slow_bcs and
* could not recover from.
XCLP latchp avss cap_cmim w=3.6u l=3.6u
XCLN latchn avss cap_cmim w=3.6u l=3.6u

* Cross-coupled pairs
* latchn falls when inp is higher.
* Short NMOS for the highest threshold, by which the drains fall before regeneration.
XM3 latchn latchp drainp avss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4 latchp latchn drainn avss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5 latchn latchp avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6 latchp latchn avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Reset
XR1 latchn clock avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XR2 latchp clock avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XR3 drainp clock avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XR4 drainn clock avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Buffers
* They give the regenerating nodes a load that does not depend on the state
* of the SR latch.
XI1 set latchn avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XI2 set latchn avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI3 clear latchp avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XI4 clear latchp avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SR latch, NOR pair
XS1 nqb set avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2 qb state nqb avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3 qb set avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS4 qb state avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS5 nstate clear avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS6 state qb nstate avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS7 state clear avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS8 state qb avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Output buffer
XQ1 q qb avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQ2 q qb avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends latch
