dahcorr analog power over two frames at 31.25 kS/s
.include channel.inc

* full-scale low-range product
vxp xp_s 0 {vcm+0.075}
vxn xn_s 0 {vcm-0.075}
vyp yp_s 0 {vcm+0.075}
vyn yn_s 0 {vcm-0.075}
vrange range_s 0 0
vchop chop_s 0 0

* the bias current as a number for the control section
vbias_value bias_value 0 {ibias}
rbias_value bias_value 0 1meg

.control
save v(avdd) v(vref) v(vgc) v(bias_value) i(vavdd) i(vref_src) i(vgc_src) v(valid)
tran 10n 97.25u

* frames 1 and 2, after the settling frame
let from = 1.25e-6 + 32e-6
let to = from + 64e-6
meas tran avdd_a avg i(vavdd) from=$&from to=$&to
meas tran vref_a avg i(vref_src) from=$&from to=$&to
meas tran vgc_a avg i(vgc_src) from=$&from to=$&to
meas tran avdd_v avg v(avdd) from=$&from to=$&to
meas tran vref_v avg v(vref) from=$&from to=$&to
meas tran vgc_v avg v(vgc) from=$&from to=$&to
meas tran bias_a avg v(bias_value) from=$&from to=$&to
meas tran valid_high max v(valid) from=$&from to=$&to
* Each host source counts with the power that it delivers, and one that sinks on average
* counts as zero, because a host buffer burns what it sinks.
let avdd_uw = -1e6 * avdd_a * avdd_v
let vref_uw = -1e6 * vref_a * vref_v
let vgc_uw = -1e6 * vgc_a * vgc_v
let bias_uw = 1e6 * bias_a * avdd_v
if avdd_uw lt 0
  let avdd_uw = 0
end
if vref_uw lt 0
  let vref_uw = 0
end
if vgc_uw lt 0
  let vgc_uw = 0
end
let power_uw = avdd_uw + vref_uw + vgc_uw + bias_uw
echo "avdd_uw = $&avdd_uw"
echo "vref_uw = $&vref_uw"
echo "vgc_uw = $&vgc_uw"
echo "bias_uw = $&bias_uw"
echo "power_uw = $&power_uw"
.endc
.end
