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

* Hold capacitor, 1 pF
XCH hold avss cap_cmim w=25.8u l=25.8u

* Hold to bal
* Small switches keep the charge injected onto the hold near 0.2 fC.
XTN hold tieon bal avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTP hold tieb bal avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Hold to vref
XPN hold pullon vref avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPP hold pullb vref avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Input pair
* 16 um2 per device for about 1.4 mV sigma of pair offset.
XM1 outn top common avss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM2 outp hold common avss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Triode loads, about 400 kOhm for a gain near 10
XL1 outn avss avdd avdd sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL2 outp avss avdd avdd sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Output capacitors, 50 fF
* They hold the latch's kickback below the level that pushes the pair into triode.
XCP outp avss cap_cmim w=5.8u l=5.8u
XCN outn avss cap_cmim w=5.8u l=5.8u

* Power switch
XS common penon tail avss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Tail, four unit copies of the channel bias, 2 uA
XT1 tail nbias avss avss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XT2 tail nbias avss avss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XT3 tail nbias avss avss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XT4 tail nbias avss avss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

.ends preamp
