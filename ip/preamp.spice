* Comparator preamplifier with hold capacitor

.subckt preamp top bal vref tie pull pen nbias outp outn avdd avss

* Control buffers on avdd
* The first inverter of each pair has a long PMOS, because its input comes from
* dvdd and a high level below avdd leaves that PMOS slightly on.
XTI1 tieb tie avdd avdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTI2 tieb tie avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTI3 tieon tieb avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XTI4 tieon tieb avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XPI1 pullb pull avdd avdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPI2 pullb pull avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPI3 pullon pullb avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPI4 pullon pullb avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XEI1 penb pen avdd avdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XEI2 penb pen avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XEI3 penon penb avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XEI4 penon penb avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Hold capacitor, 2 pF
* The pair's gate charge rises when the preamp is powered, and 2 pF keeps the
* step it leaves on the hold near 0.85 mV at tt, against 0.11 mV on the top plate.
XCH hold avss cap_cmim w=36.5u l=36.5u

* Hold to bal
* Small switches keep the charge injected onto the hold near 0.2 fC.
XTN hold tieon bal avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTP hold tieb bal avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Hold to vref
* 22 kohm at worst at slow_cold, so the hold reaches vref in one clock.
XPN hold pullon vref avss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPP hold pullb vref avdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Input pair
* 4 um2 per device, about 2 mV sigma of pair offset; a wider pair puts more
* gate charge on the hold at power-up.
XM1 outn top common avss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2 outp hold common avss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Load resistors, 300 kOhm of rhigh: gain about 6 at 1 uA, outputs 0.34 V below avdd
* A triode PMOS load saturates near 1 uA at slow_cold and lets the outputs fall to the tail.
XL1 outn avdd avss rhigh w=0.5e-6 l=100e-6
XL2 outp avdd avss rhigh w=0.5e-6 l=100e-6

* Output capacitors, 50 fF
* They hold the latch's kickback below the level that pushes the pair into triode.
XCP outp avss cap_cmim w=5.8u l=5.8u
XCN outn avss cap_cmim w=5.8u l=5.8u

* Power switch
XS common penon tail avss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Tail, four single devices on the channel tail's gate node nbias, about 2 uA
* They stay in weak inversion and need only 0.1 V, because at slow_cold bal
* leaves the pair's sources near 0.25 V.
XT1 tail nbias avss avss sg13_lv_nmos w=4u l=10u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XT2 tail nbias avss avss sg13_lv_nmos w=4u l=10u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XT3 tail nbias avss avss sg13_lv_nmos w=4u l=10u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XT4 tail nbias avss avss sg13_lv_nmos w=4u l=10u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

.ends preamp
