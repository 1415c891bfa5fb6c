comparator bench, preamp and latch
.include ip/preamp.spice
.include ip/latch.spice

* Balance level in mV, stepped by the control block
.param balmv=800

* Supplies
Vpre avdd_pre 0 {vdd}
Vlat avdd_lat 0 {vdd}
Vbias avdd_bias 0 {vdd}
Vlogic logic 0 {dvdd}

* Tail bias, 500 nA into a unit diode
Ibias avdd_bias nbias {ibias}
Rbias avdd_bias nbias 100meg
XD nbias nbias 0 0 sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Balance node and reference
* 50 kOhm stands for the mirror diode's 1/gm.
Vbal bal_source 0 {balmv/1000}
Rbal bal_source bal 50k
Vvref vref_source 0 {vref}
Rvref vref_source vref 1k

* Controls from dvdd, 5 ns edges
* Release at 2 us (k = 7), preamp on at 22.5 us (k = 48), 25 trials from 23 us,
* then the pull to vref and the tie to bal as at k = 60 and 61.
Vtie tie_source 0 PWL(0 {dvdd} 1995n {dvdd} 2000n 0 36495n 0 36500n {dvdd})
Rtie tie_source tie 1k
Vpull pull_source 0 PWL(0 0 35995n 0 36000n {dvdd} 36495n {dvdd} 36500n 0)
Rpull pull_source pull 1k
Vpen pen_source 0 PWL(0 0 22495n 0 22500n {dvdd} 35495n {dvdd} 35500n 0)
Rpen pen_source pen 1k
Vclock clock 0 PULSE(0 1 23245n 5n 5n 240n 500n)
Vtrials trials 0 PWL(0 0 22995n 0 23000n 1 35495n 1 35500n 0)
Bstrobe strobe_source 0 V={dvdd}*v(clock)*v(trials)
Rstrobe strobe_source strobe 1k

* Trial inputs, relative to the hold sampled after turn-on
* Trials 0 and 1 are large, 2 to 14 a binary search for the threshold,
* 15 to 24 small inputs of both signs.
Vinput input 0 PWL(0 0 22995n 0 23000n 0.25 23495n 0.25 23500n -0.25 23995n -0.25 24000n 0
+ 30495n 0 30500n 1m 30995n 1m 31000n -1m 31495n -1m 31500n 0.5m 31995n 0.5m 32000n -0.5m
+ 32495n -0.5m 32500n 0.2m 32995n 0.2m 33000n -0.2m 33495n -0.2m 33500n 0.1m 33995n 0.1m
+ 34000n -0.1m 34495n -0.1m 34500n 0.05m 34995n 0.05m 35000n -0.05m 35495n -0.05m 35500n 0)

* Threshold search
* Each update moves the search node by a halving step against the decision.
Vsearch search_window 0 PWL(0 0 23995n 0 24000n 1 30495n 1 30500n 0)
Vupdate update 0 PULSE(0 1 24400n 1n 1n 78n 500n)
Bsearch 0 search I=1n*v(update)*(time<30000n)*(v(q)>{vdd/2} ? -1 : 1)*8m*pow(0.5, floor((time-24000n)/500n))/79n
Csearch search 0 1n
Rsearch search 0 1e12

* Hold sampler
Bhold hold_copy 0 V=v(xpre.hold)
Shold hold_copy hold_sample sample 0 sampler
Vsample sample 0 PWL(0 1 22895n 1 22900n 0)
Chold hold_sample 0 1n
.model sampler sw vt=0.5 vh=0.1 ron=1 roff=1e15

* Top plate, 14 pF, tied with the hold and released with it
Bdrive drive 0 V=v(hold_sample)+v(input)+v(search)*v(search_window)
Stop drive top connect 0 topswitch
Vconnect connect 0 PWL(0 1 1995n 1 2000n 0 22895n 0 22900n 1)
.model topswitch sw vt=0.5 vh=0.1 ron=1k roff=1e14
XCT top 0 cap_cmim w=96.6u l=96.6u

* Time grid for the latch
* Breakpoints every 0.1 ns for 13 ns from each strobe rise. The latch regenerates
* in about 0.1 ns, and longer solver steps damp the regeneration and leave it
* undecided or deciding from history.
Vgrid grid 0 PWL(0 0 245n 0 245.1n 1 245.2n 0 245.3n 1 245.4n 0 245.5n 1 245.6n 0 245.7n 1
+245.8n 0 245.9n 1 246.0n 0 246.1n 1 246.2n 0 246.3n 1 246.4n 0 246.5n 1 246.6n 0 246.7n 1
+246.8n 0 246.9n 1 247.0n 0 247.1n 1 247.2n 0 247.3n 1 247.4n 0 247.5n 1 247.6n 0 247.7n 1
+247.8n 0 247.9n 1 248.0n 0 248.1n 1 248.2n 0 248.3n 1 248.4n 0 248.5n 1 248.6n 0 248.7n 1
+248.8n 0 248.9n 1 249.0n 0 249.1n 1 249.2n 0 249.3n 1 249.4n 0 249.5n 1 249.6n 0 249.7n 1
+249.8n 0 249.9n 1 250.0n 0 250.1n 1 250.2n 0 250.3n 1 250.4n 0 250.5n 1 250.6n 0 250.7n 1
+250.8n 0 250.9n 1 251.0n 0 251.1n 1 251.2n 0 251.3n 1 251.4n 0 251.5n 1 251.6n 0 251.7n 1
+251.8n 0 251.9n 1 252.0n 0 252.1n 1 252.2n 0 252.3n 1 252.4n 0 252.5n 1 252.6n 0 252.7n 1
+252.8n 0 252.9n 1 253.0n 0 253.1n 1 253.2n 0 253.3n 1 253.4n 0 253.5n 1 253.6n 0 253.7n 1
+253.8n 0 253.9n 1 254.0n 0 254.1n 1 254.2n 0 254.3n 1 254.4n 0 254.5n 1 254.6n 0 254.7n 1
+254.8n 0 254.9n 1 255.0n 0 255.1n 1 255.2n 0 255.3n 1 255.4n 0 255.5n 1 255.6n 0 255.7n 1
+255.8n 0 255.9n 1 256.0n 0 256.1n 1 256.2n 0 256.3n 1 256.4n 0 256.5n 1 256.6n 0 256.7n 1
+256.8n 0 256.9n 1 257.0n 0 257.1n 1 257.2n 0 257.3n 1 257.4n 0 257.5n 1 257.6n 0 257.7n 1
+257.8n 0 257.9n 1 258.0n 0 500n 0) r=0 td=23000n
Rgrid grid 0 1meg

* Comparator
Xpre top bal vref tie pull pen nbias outp outn avdd_pre 0 preamp
Xlat outp outn strobe q avdd_lat 0 latch
Cq q 0 5f

.control
set num_threads=1
option method=gear reltol=1e-4
save v(avdd_pre) v(logic) v(top) v(xpre.hold) v(outp) v(outn) v(q) v(bal) v(strobe) v(xlat.latchp) v(xlat.latchn) i(vpre) i(vlat)
let levels = 25

foreach bal 800 700 950
  alterparam balmv=$bal
  reset
  tran 1n 38.5u 0 10n

  meas tran supply find v(avdd_pre) at=1n
  meas tran logic_supply find v(logic) at=1n
  let difference = v(top) - v(xpre.hold)
  let split = v(outp) - v(outn)
  let common = (v(outp) + v(outn))/2
  let spread = abs(v(xlat.latchp) - v(xlat.latchn))
  let preamp_current = -i(vpre)
  let latch_current = -i(vlat)

  * Supply currents
  meas tran ion avg preamp_current from=22700n to=22890n
  meas tran ioff avg preamp_current from=20000n to=22000n
  meas tran itie avg preamp_current from=1000n to=1900n
  meas tran ilatch avg latch_current from=36000n to=38400n
  let ion_ua = ion*1e6
  let ioff_na = ioff*1e9
  let itie_na = itie*1e9
  let ilatch_na = ilatch*1e9

  * Hold: release step, droop over the window, turn-on step
  meas tran d1 find difference at=1990n
  meas tran d2 find difference at=2300n
  meas tran d3 find difference at=22490n
  meas tran d4 find difference at=22890n
  let release_mv = (d2 - d1)*1e3
  let droop_mv = (d3 - d2)*1e3
  let kick_mv = (d4 - d3)*1e3

  * Trials: input before the strobe, decision held to the next trial
  let inputs = vector(levels)*0
  let decisions = vector(levels)*0
  let splits = vector(levels)*0
  let commons = vector(levels)*0
  let i = 0
  while i < levels
    let tin = 23245n + i*500n
    let tq = tin + 495n
    meas tran x find difference at=$&tin
    meas tran y find v(q) at=$&tq
    meas tran z find split at=$&tin
    meas tran w find common at=$&tin
    let inputs[i] = x
    let decisions[i] = y gt supply/2
    let splits[i] = z
    let commons[i] = w
    let i = i + 1
  end

  let large_positive = decisions[0]
  let large_negative = 1 - decisions[1]
  let offset_mv = inputs[14]*1e3
  let gain = (splits[15] - splits[16])/(inputs[15] - inputs[16])
  let common_v = (commons[15] + commons[16])/2

  * Smallest level decided right in both signs, with every larger level
  let min_input_mv = 10
  let right = 1
  let i = 15
  while i < levels
    let positive = decisions[i] eq (inputs[i] gt 0)
    let negative = decisions[i+1] eq (inputs[i+1] gt 0)
    let right = right * positive * negative
    if right > 0
      let min_input_mv = abs(inputs[i])*1e3
    end
    let i = i + 2
  end

  * Resolution time at 0.1 mV
  let half = logic_supply/2
  let swing = supply/2
  meas tran resolve trig v(strobe) val=$&half rise=22 targ spread val=$&swing rise=1
  let resolve_ns = resolve*1e9

  * Pull to vref and return to bal
  meas tran pulled find v(xpre.hold) at=36490n
  meas tran held find v(xpre.hold) at=38490n
  meas tran level find v(bal) at=38490n
  let pull_v = pulled
  let retie_mv = (held - level)*1e3

  echo "ion_ua_bal$bal = $&ion_ua"
  echo "ioff_na_bal$bal = $&ioff_na"
  echo "itie_na_bal$bal = $&itie_na"
  echo "ilatch_na_bal$bal = $&ilatch_na"
  echo "release_mv_bal$bal = $&release_mv"
  echo "droop_mv_bal$bal = $&droop_mv"
  echo "kick_mv_bal$bal = $&kick_mv"
  echo "large_positive_bal$bal = $&large_positive"
  echo "large_negative_bal$bal = $&large_negative"
  echo "offset_mv_bal$bal = $&offset_mv"
  echo "min_input_mv_bal$bal = $&min_input_mv"
  echo "gain_bal$bal = $&gain"
  echo "common_v_bal$bal = $&common_v"
  echo "resolve_ns_bal$bal = $&resolve_ns"
  echo "pull_v_bal$bal = $&pull_v"
  echo "retie_mv_bal$bal = $&retie_mv"
  print inputs decisions
end
.endc
.end
