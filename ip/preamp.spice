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

* Hold capacitor, 4 pF
* Its kT/C, sampled when it leaves bal, is a term of the conversion noise, 43.5 uV at X
* at fast_hot (noise bench, whole run of ab805cc), where 2 pF would give about 61 uV.
* It also halves the step that the pair's gate charge leaves on it when the preamp is
* powered, which was 0.85 mV at tt on 2 pF.
XCH hold avss cap_cmim w=51.6u l=51.6u

* Hold to bal
* Small switches keep the charge injected onto the hold near 0.2 fC.
XTN hold tieon bal avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTP hold tieb bal avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Hold to vref
* 22 kohm at worst at slow_cold, 90 ns on the hold, so it reaches vref in one clock.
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

* Output capacitors, 87 fF
* They set the output time constant to 29 ns at slow_cold (24 ns at tt, 17 ns at
* fast_hot), which still settles each trial's residue before the strobe, and cut the
* noise bandwidth. They also take the latch's kickback.
XCP outp avss cap_cmim w=7.6u l=7.6u
XCN outn avss cap_cmim w=7.6u l=7.6u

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
