* dahcorr channel
.include tail.spice
.include gilbert.spice
.include cdac.spice
.include preamp.spice
.include latch.spice
.include ctrl.spice

.subckt dahcorr xp xn yp yn ibias vgc vref clk en range chop
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid
+ avdd avss dvdd dvss

* analog path
Xtail ibias tail tail_on avdd avss tail
Xcell xp xn yp yn vgc vref tail top bal rst shift inp_a inp_b swap steer tail_on avdd avss gilbert
Xdac top bal vref tie pull d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 avdd avss cdac
Xpre top bal vref tie pull pre_en ibias outp outn avdd avss preamp
Xlatch outp outn strobe cmp avdd avss latch

* frame and SAR control on dvdd
Xctrl clk en range chop cmp rst shift inp_a inp_b tie pull steer pre_en strobe tail_on swap
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid dvdd dvss ctrl

* wire load estimates between the blocks
CWTOP top avss 100f
CWBAL bal avss 50f
CWCMP cmp avss 10f

* control nets at 0.1 fF/um of Metal2 with neighbours
* Route lengths assume the logic beside the CDAC: 300 um to the cell's switches and
* the tail, 200 um to the top-plate switches, 150 um to the bottom-plate switches and
* the preamp, 100 um to the latch.
CWRST rst avss 30f
CWSHIFT shift avss 30f
CWINPA inp_a avss 30f
CWINPB inp_b avss 30f
CWSWAP swap avss 30f
CWSTEER steer avss 30f
CWTAILON tail_on avss 30f
CWTIE tie avss 20f
CWPULL pull avss 20f
CWPREEN pre_en avss 15f
CWSTROBE strobe avss 10f
CWD9 d9 avss 15f
CWD8 d8 avss 15f
CWD7 d7 avss 15f
CWD6 d6 avss 15f
CWD5 d5 avss 15f
CWD4 d4 avss 15f
CWD3 d3 avss 15f
CWD2 d2 avss 15f
CWD1 d1 avss 15f
CWD0 d0 avss 15f
.ends dahcorr
