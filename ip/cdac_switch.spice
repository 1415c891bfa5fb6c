* dahcorr CDAC switches, typed out by tools/gen_cdac.tcl; do not edit
.subckt cdac_switch top bal vref tie pull d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 avdd avss

* bottom plates: d high puts the plate at vref
* Each switch is sized for its load: the group's units in series with the rest of
* the top plate, plus the budget for the bottom net's capacitance to everything but
* top in the drawn array, at 0.688 pF a um of nMOS, which gives the MSB T/tau of
* about 8.3 over the 250 ns before a strobe at slow_cold. 0.3 um at least.
*
* net   units  switched (pF)  budget (pF)  nMOS (um)
* bot0      1          0.016         0.06       0.30
* bot1      2          0.033         0.10       0.30
* bot2      4          0.066         0.17       0.34
* bot3      8          0.131         0.30       0.63
* bot4     16          0.260         0.56       1.19
* bot5     32          0.512         1.10       2.34
* bot6     64          0.994         1.70       3.92
* bot7    128          1.863         2.00       5.61
* bot8    256          3.227         2.25       7.96
* bot9    512          4.461         3.25      11.21
XDB01P d0_n d0 avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB01N d0_n d0 avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB02P d0_p d0_n avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XDB02N d0_p d0_n avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XSV0N bot0 d0_p vref avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XSV0P bot0 d0_n vref avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XSG0N bot0 d0_n avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB11P d1_n d1 avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB11N d1_n d1 avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB12P d1_p d1_n avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XDB12N d1_p d1_n avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XSV1N bot1 d1_p vref avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XSV1P bot1 d1_n vref avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XSG1N bot1 d1_n avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB21P d2_n d2 avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB21N d2_n d2 avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB22P d2_p d2_n avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XDB22N d2_p d2_n avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XSV2N bot2 d2_p vref avss sg13_lv_nmos w=0.34u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSV2P bot2 d2_n vref avdd sg13_lv_pmos w=0.68u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.96u pd=1.96u
XSG2N bot2 d2_n avss avss sg13_lv_nmos w=0.34u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDB31P d3_n d3 avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB31N d3_n d3 avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB32P d3_p d3_n avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XDB32N d3_p d3_n avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XSV3N bot3 d3_p vref avss sg13_lv_nmos w=0.63u l=0.13u ng=1 as=0.189p ad=0.189p ps=1.86u pd=1.86u
XSV3P bot3 d3_n vref avdd sg13_lv_pmos w=1.26u l=0.13u ng=1 as=0.378p ad=0.378p ps=3.12u pd=3.12u
XSG3N bot3 d3_n avss avss sg13_lv_nmos w=0.63u l=0.13u ng=1 as=0.189p ad=0.189p ps=1.86u pd=1.86u
XDB41P d4_n d4 avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB41N d4_n d4 avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB42P d4_p d4_n avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XDB42N d4_p d4_n avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XSV4N bot4 d4_p vref avss sg13_lv_nmos w=1.19u l=0.13u ng=1 as=0.357p ad=0.357p ps=2.98u pd=2.98u
XSV4P bot4 d4_n vref avdd sg13_lv_pmos w=2.38u l=0.13u ng=1 as=0.714p ad=0.714p ps=5.36u pd=5.36u
XSG4N bot4 d4_n avss avss sg13_lv_nmos w=1.19u l=0.13u ng=1 as=0.357p ad=0.357p ps=2.98u pd=2.98u
XDB51P d5_n d5 avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB51N d5_n d5 avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB52P d5_p d5_n avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XDB52N d5_p d5_n avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XSV5N bot5 d5_p vref avss sg13_lv_nmos w=2.34u l=0.13u ng=1 as=0.702p ad=0.702p ps=5.28u pd=5.28u
XSV5P bot5 d5_n vref avdd sg13_lv_pmos w=4.68u l=0.13u ng=1 as=1.4p ad=1.4p ps=9.96u pd=9.96u
XSG5N bot5 d5_n avss avss sg13_lv_nmos w=2.34u l=0.13u ng=1 as=0.702p ad=0.702p ps=5.28u pd=5.28u
XDB61P d6_n d6 avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB61N d6_n d6 avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB62P d6_p d6_n avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XDB62N d6_p d6_n avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XSV6N bot6 d6_p vref avss sg13_lv_nmos w=3.92u l=0.13u ng=1 as=1.18p ad=1.18p ps=8.44u pd=8.44u
XSV6P bot6 d6_n vref avdd sg13_lv_pmos w=7.84u l=0.13u ng=1 as=2.35p ad=2.35p ps=16.3u pd=16.3u
XSG6N bot6 d6_n avss avss sg13_lv_nmos w=3.92u l=0.13u ng=1 as=1.18p ad=1.18p ps=8.44u pd=8.44u
XDB71P d7_n d7 avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB71N d7_n d7 avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB72P d7_p d7_n avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XDB72N d7_p d7_n avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XSV7N bot7 d7_p vref avss sg13_lv_nmos w=5.61u l=0.13u ng=1 as=1.68p ad=1.68p ps=11.8u pd=11.8u
XSV7P bot7 d7_n vref avdd sg13_lv_pmos w=11.22u l=0.13u ng=1 as=3.37p ad=3.37p ps=23u pd=23u
XSG7N bot7 d7_n avss avss sg13_lv_nmos w=5.61u l=0.13u ng=1 as=1.68p ad=1.68p ps=11.8u pd=11.8u
XDB81P d8_n d8 avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB81N d8_n d8 avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB82P d8_p d8_n avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XDB82N d8_p d8_n avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XSV8N bot8 d8_p vref avss sg13_lv_nmos w=7.96u l=0.13u ng=1 as=2.39p ad=2.39p ps=16.5u pd=16.5u
XSV8P bot8 d8_n vref avdd sg13_lv_pmos w=15.92u l=0.13u ng=1 as=4.78p ad=4.78p ps=32.4u pd=32.4u
XSG8N bot8 d8_n avss avss sg13_lv_nmos w=7.96u l=0.13u ng=1 as=2.39p ad=2.39p ps=16.5u pd=16.5u
XDB91P d9_n d9 avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB91N d9_n d9 avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDB92P d9_p d9_n avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XDB92N d9_p d9_n avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XSV9N bot9 d9_p vref avss sg13_lv_nmos w=11.21u l=0.13u ng=1 as=3.36p ad=3.36p ps=23u pd=23u
XSV9P bot9 d9_n vref avdd sg13_lv_pmos w=22.42u l=0.13u ng=1 as=6.73p ad=6.73p ps=45.4u pd=45.4u
XSG9N bot9 d9_n avss avss sg13_lv_nmos w=11.21u l=0.13u ng=1 as=3.36p ad=3.36p ps=23u pd=23u

* top plate: tied to bal, or pulled to vref below the balance level
* At slow_cold both halves sit near threshold at 0.5 to 0.6 V. The pull gate is
* 7 kohm at worst there and 0.6 kohm at vref, so the top plate reaches vref in one
* clock from any code; the tie gate, 5 kohm at worst, is small beside the diodes.
XDT1P tie_n tie avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDT1N tie_n tie avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDT2P tie_p tie_n avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XDT2N tie_p tie_n avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XDP1P pull_n pull avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDP1N pull_n pull avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XDP2P pull_p pull_n avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XDP2N pull_p pull_n avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XTBN top tie_p bal avss sg13_lv_nmos w=7u l=0.13u ng=1 as=2.1p ad=2.1p ps=14.6u pd=14.6u
XTBP top tie_n bal avdd sg13_lv_pmos w=14u l=0.13u ng=1 as=4.2p ad=4.2p ps=28.6u pd=28.6u
XTVN top pull_p vref avss sg13_lv_nmos w=20u l=0.13u ng=1 as=6p ad=6p ps=40.6u pd=40.6u
XTVP top pull_n vref avdd sg13_lv_pmos w=40u l=0.13u ng=1 as=12p ad=12p ps=80.6u pd=80.6u
.ends cdac_switch
