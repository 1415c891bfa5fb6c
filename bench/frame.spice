dahcorr frame: one conversion at the default input, after the settling frame
.include channel.inc

* X at +75 mV and Y at +150 mV differential in the low range, half of full scale
vxp xp_s 0 {vcm+0.0375}
vxn xn_s 0 {vcm-0.0375}
vyp yp_s 0 {vcm+0.075}
vyn yn_s 0 {vcm-0.075}
vrange range_s 0 0
vchop chop_s 0 0

.include read_code.inc
.end
