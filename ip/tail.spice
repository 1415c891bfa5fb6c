* dahcorr tail mirror
.subckt tail ibias out en avdd avss

* input branch, self-cascoded: the wide upper device holds the lower one
* at about 0.1 V, so the output needs about 0.2 V
XMB1 ibias ibias xb avss sg13_lv_nmos w=20u l=1u ng=2 as=3.0p ad=3.0p ps=32u pd=32u
XMT1 xb ibias avss avss sg13_lv_nmos w=4u l=8u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* output branch, 1:1
XMC2 out ibias xo avss sg13_lv_nmos w=20u l=1u ng=2 as=3.0p ad=3.0p ps=32u pd=32u
XMT2 xo ibias avss avss sg13_lv_nmos w=4u l=8u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* enable: low pulls the mirror gate to avss
XMEP enb en avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMEN enb en avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMOFF ibias enb avss avss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* wire load estimates
CWIB ibias avss 20f
CWOUT out avss 20f
.ends tail
