* dahcorr channel
.include tail.spice
.include gilbert.spice
.include cdac.spice
.include preamp.spice
.include latch.spice
.include ctrl.spice

.subckt dahcorr xp xn yp yn ibias vgc vref clk en range
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid
+ avdd avss dvdd dvss

* analog path
Xtail ibias tail tail_on avdd avss tail
Xcell xp xn yp yn vgc vref tail top bal rst shift inp_a inp_b steer tail_on avdd avss gilbert
Xdac top bal vref tie pull d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 avdd avss cdac
Xpre top bal vref tie pull pre_en ibias outp outn avdd avss preamp
Xlatch outp outn strobe cmp avdd avss latch

* frame and SAR control on dvdd
Xctrl clk en range cmp rst shift inp_a inp_b tie pull steer pre_en strobe tail_on
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid dvdd dvss ctrl

* wire load estimates between the blocks
CWTOP top avss 100f
CWBAL bal avss 50f
CWCMP cmp avss 10f
.ends dahcorr
