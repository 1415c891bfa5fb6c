* dahcorr channel harness: host supplies, references, clock, enable and loads

.include ../ip/dahcorr.spice
.param vgc=0.55 vcm=0.5

* supplies and references ramp up over 200 ns
* The operating point is then taken with everything at zero. With en low the tail
* is off, and an operating point of the powered, disabled channel often fails to
* converge under mismatch and at slow_cold.
vavdd avdd 0 pwl(0 0 200n {vdd})
vdvdd dvdd 0 pwl(0 0 200n {dvdd})

* host references: vref and vgc from buffers with decoupling, bias from a current source
vref_src vref_s 0 pwl(0 0 200n {vref})
rref vref_s vref 50
cref vref 0 100p
vgc_src vgc_s 0 pwl(0 0 200n {vgc})
rgc vgc_s vgc 1k
cgc vgc 0 100p
iib dvdd ib {ibias}
rib ib 0 1g

* clock 2 MHz with 5 ns edges, first rising edge at 250 ns; en rises at 1.1 us,
* so k = 0 of the first frame starts at 1.25 us
vclk clk_s 0 pulse(0 {dvdd} 250n 5n 5n 245n 500n)
rclk clk_s clk 50
ven en_s 0 pwl(0 0 1.1u 0 1.105u {dvdd})
ren en_s en 1k
rrange range_s range 1k
rchop chop_s chop 1k

* sensor and excitation through 1 kohm, with 1 pF of pad and wire
rxp xp_s xp 1k
rxn xn_s xn 1k
ryp yp_s yp 1k
ryn yn_s yn 1k
cxp xp 0 1p
cxn xn 0 1p
cyp yp 0 1p
cyn yn 0 1p

Xdut xp xn yp yn ib vgc vref clk en range chop
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid
+ avdd 0 dvdd 0 dahcorr

* microcontroller inputs
ccode9 code9 0 20f
ccode8 code8 0 20f
ccode7 code7 0 20f
ccode6 code6 0 20f
ccode5 code5 0 20f
ccode4 code4 0 20f
ccode3 code3 0 20f
ccode2 code2 0 20f
ccode1 code1 0 20f
ccode0 code0 0 20f
cvalid valid 0 20f
