* dahcorr full scale: stimuli and measurements, shared with the common-mode crossing decks
.include channel.inc

* Inputs change at k = 62, while the plates sit at vref. Frame 0 only settles the
* bias. Frames 1 to 4 run the low range (++ -- +- -+), 5 to 8 the high range in the
* same order, so each pair of frames shares the product sign.
vxp xp_s 0 pwl(0u {vcm+0.075} 64.25u {vcm+0.075} 64.255u {vcm-0.075} 96.25u {vcm-0.075} 96.255u {vcm+0.075} 128.25u {vcm+0.075} 128.255u {vcm-0.075} 160.25u {vcm-0.075} 160.255u {vcm+0.3} 192.25u {vcm+0.3} 192.255u {vcm-0.3} 224.25u {vcm-0.3} 224.255u {vcm+0.3} 256.25u {vcm+0.3} 256.255u {vcm-0.3})
vxn xn_s 0 pwl(0u {vcm-0.075} 64.25u {vcm-0.075} 64.255u {vcm+0.075} 96.25u {vcm+0.075} 96.255u {vcm-0.075} 128.25u {vcm-0.075} 128.255u {vcm+0.075} 160.25u {vcm+0.075} 160.255u {vcm-0.3} 192.25u {vcm-0.3} 192.255u {vcm+0.3} 224.25u {vcm+0.3} 224.255u {vcm-0.3} 256.25u {vcm-0.3} 256.255u {vcm+0.3})
vyp yp_s 0 pwl(0u {vcm+0.075} 64.25u {vcm+0.075} 64.255u {vcm-0.075} 128.25u {vcm-0.075} 128.255u {vcm+0.075} 160.25u {vcm+0.075} 160.255u {vcm+0.3} 192.25u {vcm+0.3} 192.255u {vcm-0.3} 256.25u {vcm-0.3} 256.255u {vcm+0.3})
vyn yn_s 0 pwl(0u {vcm-0.075} 64.25u {vcm-0.075} 64.255u {vcm+0.075} 128.25u {vcm+0.075} 128.255u {vcm-0.075} 160.25u {vcm-0.075} 160.255u {vcm-0.3} 192.25u {vcm-0.3} 192.255u {vcm+0.3} 256.25u {vcm+0.3} 256.255u {vcm-0.3})
vrange range_s 0 pwl(0u 0 160.25u 0 160.255u {dvdd})
vchop chop_s 0 0

* temperature for the thermal voltage
btemp celsius 0 v=temper
rtemp celsius 0 1meg

.control
save v(celsius) v(xdut.xcell.xcore.dxo) v(xdut.xcell.xcore.sy1) v(xdut.xcell.xcore.sy2)
save v(avdd) v(dvdd) v(xdut.top) v(xdut.xpre.hold) v(xdut.outp) v(xdut.outn) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
shell date +%s.%N | tee clock_start.txt
tran 10n 287.5u
shell date +%s.%N | tee clock_end.txt

* Codes are read in the middle of k = 59, the top plate at k = 7.5 and k = 47.9, and
* the drain-source voltages of M4, M6 and M8 at k = 47.9.
let signs = vector(8)
let signs[0] = 1
let signs[1] = 1
let signs[2] = -1
let signs[3] = -1
let signs[4] = 1
let signs[5] = 1
let signs[6] = -1
let signs[7] = -1
let frame = 1
let swing_max = 0
let vsd_min = 10
let m4_min = 10
let m6_min = 10
foreach label lo_pos lo_pos lo_neg lo_neg hi_pos hi_pos hi_neg hi_neg
  let start = 1.25e-6 + 32e-6 * frame
  let t_code = start + 29.75e-6
  let t_open = start + 3.75e-6
  let t_close = start + 23.95e-6
  let index = frame - 1
  let sign = signs[index]
  meas tran supply find v(dvdd) at=$&t_code
  meas tran level find v(valid) at=$&t_code
  set line = "$label $&sign $&supply $&level"
  foreach node code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
    meas tran bit find v($node) at=$&t_code
    set line = "$line $&bit"
  end
  echo "$line" >> codes.txt
  meas tran top_open find v(xdut.top) at=$&t_open
  meas tran top_close find v(xdut.top) at=$&t_close
  meas tran avdd_close find v(avdd) at=$&t_close
  let swing = abs(top_close - top_open)
  let vsd = avdd_close - top_close
  if swing gt swing_max
    let swing_max = swing
  end
  if vsd lt vsd_min
    let vsd_min = vsd
  end
  meas tran drain_close find v(xdut.xcell.xcore.dxo) at=$&t_close
  meas tran sy1_close find v(xdut.xcell.xcore.sy1) at=$&t_close
  meas tran sy2_close find v(xdut.xcell.xcore.sy2) at=$&t_close
  let m4_vds = drain_close - sy1_close
  let m6_vds = drain_close - sy2_close
  if m4_vds lt m4_min
    let m4_min = m4_vds
  end
  if m6_vds lt m6_min
    let m6_min = m6_vds
  end

  * Top plate, hold and preamp outputs at each trial
  * Sampled 1 ns before the clock falls and fires the latch, then 1 ns before the next
  * rising edge moves the DAC, when the latch's kickback has decayed. The differences are
  * taken here, because echo prints six digits. A failed meas keeps its old value, so
  * every value is cleared first and a failure leaves a short line.
  foreach trial 49 50 51 52 53 54 55 56 57 58
    let t_strobe = start + 0.5e-6 * $trial + 0.249e-6
    let t_settled = t_strobe + 0.25e-6
    unlet top_strobe outp_strobe outn_strobe top_settled hold_settled outp_settled outn_settled
    unlet preamp_in preamp_out top_error preamp_error
    meas tran top_strobe find v(xdut.top) at=$&t_strobe
    meas tran outp_strobe find v(xdut.outp) at=$&t_strobe
    meas tran outn_strobe find v(xdut.outn) at=$&t_strobe
    meas tran top_settled find v(xdut.top) at=$&t_settled
    meas tran hold_settled find v(xdut.xpre.hold) at=$&t_settled
    meas tran outp_settled find v(xdut.outp) at=$&t_settled
    meas tran outn_settled find v(xdut.outn) at=$&t_settled
    let preamp_in = top_settled - hold_settled
    let preamp_out = outp_settled - outn_settled
    let top_error = top_strobe - top_settled
    let preamp_error = outp_strobe - outn_strobe - preamp_out
    echo "$&frame $trial $&top_settled $&preamp_in $&preamp_out $&top_error $&preamp_error" >> settle.txt
  end
  let frame = frame + 1
end
let swing_mv = 1000 * swing_max
let m8_vsd_mv = 1000 * vsd_min
echo "swing_mv = $&swing_mv"
echo "m8_vsd_mv = $&m8_vsd_mv"
let m4_vds_mv = 1000 * m4_min
let m6_vds_mv = 1000 * m6_min
echo "m4_vds_mv = $&m4_vds_mv"
echo "m6_vds_mv = $&m6_vds_mv"

* least of the three in thermal voltages
meas tran kelvin find v(celsius) at=1u
let thermal = 8.617333e-5 * (kelvin + 273.15)
let least = vsd_min
if m4_min lt least
  let least = m4_min
end
if m6_min lt least
  let least = m6_min
end
let headroom_ut = least / thermal
echo "headroom_ut = $&headroom_ut"
.endc
