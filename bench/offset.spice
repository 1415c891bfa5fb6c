dahcorr offset: inputs at zero, one conversion after the settling frame
.include channel.inc

vxp xp_s 0 {vcm}
vxn xn_s 0 {vcm}
vyp yp_s 0 {vcm}
vyn yn_s 0 {vcm}
vrange range_s 0 0
vchop chop_s 0 0

.include read_code.inc
.end
