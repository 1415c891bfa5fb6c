ctrl frame: control logic co-simulation over three frames and a disable

.include ip/ctrl.spice

* Supply
Vdvdd dvdd 0 {dvdd}

* Clock
* Rising edge n starts at 100 ns + n 500 ns.
Vclk clk_source 0 PULSE(0 {dvdd} 100n 5n 5n 245n 500n)
Rclk clk_source clk 1k

* Enable
* Low for edges 0 and 1, so the first frame starts at edge 2, and low again from k = 52 of frame 4.
Ven en_source 0 PWL(0 0 0.85u 0 0.855u {dvdd} 123.2u {dvdd} 123.205u 0)
Ren en_source en 1k

* range high from the middle of frame 2, so frame 3 runs in the high range
Vrange range_source 0 PWL(0 0 48.1u 0 48.105u {dvdd})
Rrange range_source range 1k

* Comparator
* Decisions alternate from 0 in odd frames (code -171) and from 1 in even frames (code 170). Each
* changes 300 ns after the clock edge of its trial, like the latch, and the pattern repeats every
* two frames.
Vcmp cmp_source 0 PWL(0 0
+ 26.4u 0 26.405u {dvdd} 26.9u {dvdd} 26.905u 0 27.4u 0 27.405u {dvdd} 27.9u {dvdd} 27.905u 0
+ 28.4u 0 28.405u {dvdd} 28.9u {dvdd} 28.905u 0 29.4u 0 29.405u {dvdd} 29.9u {dvdd} 29.905u 0
+ 30.4u 0 30.405u {dvdd}
+ 58.4u {dvdd} 58.405u 0 58.9u 0 58.905u {dvdd} 59.4u {dvdd} 59.405u 0 59.9u 0 59.905u {dvdd}
+ 60.4u {dvdd} 60.405u 0 60.9u 0 60.905u {dvdd} 61.4u {dvdd} 61.405u 0 61.9u 0 61.905u {dvdd}
+ 62.4u {dvdd} 62.405u 0 64u 0) r=0
Rcmp cmp_source cmp 1k

* Control logic
Xctrl clk en range cmp rst shift inp_a inp_b tie pull steer pre_en strobe tail_on
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid dvdd 0 ctrl

* Loads
Crst rst 0 20f
Cshift shift 0 20f
Cinp_a inp_a 0 20f
Cinp_b inp_b 0 20f
Ctie tie 0 20f
Cpull pull 0 20f
Csteer steer 0 20f
Cpre_en pre_en 0 20f
Cstrobe strobe 0 20f
Ctail_on tail_on 0 20f
Cd9 d9 0 20f
Cd8 d8 0 20f
Cd7 d7 0 20f
Cd6 d6 0 20f
Cd5 d5 0 20f
Cd4 d4 0 20f
Cd3 d3 0 20f
Cd2 d2 0 20f
Cd1 d1 0 20f
Cd0 d0 0 20f
Ccode9 code9 0 20f
Ccode8 code8 0 20f
Ccode7 code7 0 20f
Ccode6 code6 0 20f
Ccode5 code5 0 20f
Ccode4 code4 0 20f
Ccode3 code3 0 20f
Ccode2 code2 0 20f
Ccode1 code1 0 20f
Ccode0 code0 0 20f
Cvalid valid 0 20f

.control
set num_threads=1
save clk en cmp rst shift inp_a inp_b tie pull steer pre_en strobe tail_on
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid dvdd
tran 5n 124.8u 0 50n

* CPU time
* The run is 3.9 frames long, so the transient time over 3.9 is the time per frame.
rusage trantime

* Start of phase k of frame f
define edge(f, k) (100n + (2 + 64*(f-1) + k)*500n)
let failures = 0

meas tran supply find v(dvdd) at=1u
let threshold = supply/2

* Edge times
* Each is the delay from the clock crossing half supply, 2.5 ns into its ramp, to the output
* crossing it, in frame 2. The lists run in parallel with the phase that starts each edge.
set rising = ( rst shift inp_a inp_b steer pre_en valid pull tie d8 d7 d6 d5 d4 d3 d2 d1 d0 code7 code5 code3 code1 )
compose rising_k values 0 5 6 6 8 48 59 60 61 50 51 52 53 54 55 56 57 58 59 59 59 59
set falling = ( rst tie steer valid shift inp_a inp_b pre_en pull d9 code9 code8 code6 code4 code2 code0 )
compose falling_k values 4 7 48 60 60 60 60 60 61 50 59 59 59 59 59 59

let i = 0
foreach name $rising
  let clock = edge(2, rising_k[$&i]) + 2.5n
  let start = clock - 20n
  let delay = -1
  meas tran delay trig at=$&clock targ v($name) val=$&threshold rise=1 td=$&start
  if delay lt 0 | delay gt 5n
    let failures = failures + 1
    echo "failed: rise of $name"
  end
  let delay_ps = delay/1p
  echo "rise_$name = $&delay_ps ps"
  let i = i + 1
end

let i = 0
foreach name $falling
  let clock = edge(2, falling_k[$&i]) + 2.5n
  let start = clock - 20n
  let delay = -1
  meas tran delay trig at=$&clock targ v($name) val=$&threshold fall=1 td=$&start
  if delay lt 0 | delay gt 5n
    let failures = failures + 1
    echo "failed: fall of $name"
  end
  let delay_ps = delay/1p
  echo "fall_$name = $&delay_ps ps"
  let i = i + 1
end

* tail_on rises on the first enabled edge and falls on the edge after en falls
let clock = edge(1, 0) + 2.5n
let start = clock - 20n
let delay = -1
meas tran delay trig at=$&clock targ v(tail_on) val=$&threshold rise=1 td=$&start
if delay lt 0 | delay gt 5n
  let failures = failures + 1
  echo "failed: rise of tail_on"
end
let delay_ps = delay/1p
echo "rise_tail_on = $&delay_ps ps"

let clock = edge(4, 53) + 2.5n
let start = clock - 20n
let delay = -1
meas tran delay trig at=$&clock targ v(tail_on) val=$&threshold fall=1 td=$&start
if delay lt 0 | delay gt 5n
  let failures = failures + 1
  echo "failed: fall of tail_on"
end
let delay_ps = delay/1p
echo "fall_tail_on = $&delay_ps ps"

* strobe rises on the falling clock edge of each trial and falls on the next rising edge
let clock = edge(2, 49) + 252.5n
let start = clock - 20n
let delay = -1
meas tran delay trig at=$&clock targ v(strobe) val=$&threshold rise=1 td=$&start
if delay lt 0 | delay gt 5n
  let failures = failures + 1
  echo "failed: rise of strobe"
end
let delay_ps = delay/1p
echo "rise_strobe = $&delay_ps ps"

let clock = edge(2, 50) + 2.5n
let start = clock - 20n
let delay = -1
meas tran delay trig at=$&clock targ v(strobe) val=$&threshold fall=1 td=$&start
if delay lt 0 | delay gt 5n
  let failures = failures + 1
  echo "failed: fall of strobe"
end
let delay_ps = delay/1p
echo "fall_strobe = $&delay_ps ps"

* Strobe glitches
* strobe must stay low from the edge that ends the trials to the falling edge of the first trial
* and in the first half of every later trial, and stay high through each second half. Each window
* leaves out the 8 ns after a clock edge starts, where the strobe edge itself falls.
let strobe_low_max = 0
let strobe_high_min = 10
let f = 1
repeat 3
  let start = edge(f, 59) + 8n
  let stop = edge(f + 1, 49) + 250n
  let level = 10
  meas tran level max v(strobe) from=$&start to=$&stop
  if level gt strobe_low_max
    let strobe_low_max = level
  end
  let k = 49
  repeat 10
    if k gt 49
      let start = edge(f, k) + 8n
      let stop = edge(f, k) + 250n
      let level = 10
      meas tran level max v(strobe) from=$&start to=$&stop
      if level gt strobe_low_max
        let strobe_low_max = level
      end
    end
    let start = edge(f, k) + 258n
    let stop = edge(f, k) + 500n
    let level = -10
    meas tran level min v(strobe) from=$&start to=$&stop
    if level lt strobe_high_min
      let strobe_high_min = level
    end
    let k = k + 1
  end
  let f = f + 1
end
echo "strobe_low_max = $&strobe_low_max V"
echo "strobe_high_min = $&strobe_high_min V"
if strobe_low_max gt 0.05 | strobe_high_min lt (supply - 0.05)
  let failures = failures + 1
  echo "failed: strobe level"
end

* Strobe pulses
* 34 rising crossings over the run, ten in each of three frames and four in frame 4, at both a
* tenth and nine tenths of the supply. A runt would cross the first without the second.
let last = length(time) - 1
let before_last = last - 1
let above = v(strobe) gt 0.1*supply
let later = above[1,$&last]
let earlier = above[0,$&before_last]
let strobe_pulses_low = mean(later gt earlier)*last
let above = v(strobe) gt 0.9*supply
let later = above[1,$&last]
let earlier = above[0,$&before_last]
let strobe_pulses_high = mean(later gt earlier)*last
echo "strobe_pulses_low = $&strobe_pulses_low"
echo "strobe_pulses_high = $&strobe_pulses_high"
if abs(strobe_pulses_low - 34) gt 0.5 | abs(strobe_pulses_high - 34) gt 0.5
  let failures = failures + 1
  echo "failed: strobe pulse count"
end

* Code and valid
* The output word is read in the middle of k = 59.
set code_bits = ( code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 )
compose weight values -512 256 128 64 32 16 8 4 2 1
compose expected values 0 (-171) 170 (-171)
let f = 1
repeat 3
  let at = edge(f, 59) + 250n
  let code = 0
  let i = 0
  foreach name $code_bits
    let level = -10
    meas tran level find v($name) at=$&at
    if level lt -1
      let failures = failures + 1
      echo "failed: $name in frame $&f"
    end
    let code = code + weight[$&i]*(level gt threshold)
    let i = i + 1
  end
  let level = -1
  meas tran level find v(valid) at=$&at
  let valid_at_59 = level gt threshold
  if code ne expected[$&f]
    let failures = failures + 1
    echo "failed: code in frame $&f"
  end
  if valid_at_59 ne (f gt 1)
    let failures = failures + 1
    echo "failed: valid in frame $&f"
  end
  echo "frame $&f: code = $&code, valid = $&valid_at_59"
  let f = f + 1
end

* valid over whole frames
let level = 10
let start = edge(1, 0)
let stop = edge(2, 0)
meas tran level max v(valid) from=$&start to=$&stop
let valid_frame1_max = level
echo "valid_frame1_max = $&valid_frame1_max V"
if valid_frame1_max gt 0.05
  let failures = failures + 1
  echo "failed: valid in frame 1"
end
let start = edge(2, 59) - 20n
let width = -1
meas tran width trig v(valid) val=$&threshold rise=1 td=$&start targ v(valid) val=$&threshold fall=1 td=$&start
let valid_width_ns = width/1n
echo "valid_width_frame2 = $&valid_width_ns ns"
if width lt 490n | width gt 510n
  let failures = failures + 1
  echo "failed: valid width"
end
let start = edge(3, 0)
let stop = edge(3, 59) - 20n
let level = 10
meas tran level max v(valid) from=$&start to=$&stop
if level gt 0.05
  let failures = failures + 1
  echo "failed: valid before k = 59 of frame 3"
end

* Disabled state
* Read in the clock before the first frame and in the clock after en falls in k = 52 of frame 4.
* The word shown just before that clearing edge shows that the trials were running.
set dac_bits = ( d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 )
compose dac_weight values 512 256 128 64 32 16 8 4 2 1
set high_when_disabled = ( rst tie )
set low_when_disabled = ( shift inp_a inp_b pull steer pre_en strobe tail_on valid )

let before = edge(4, 53) - 20n
let dac_before = 0
let i = 0
foreach name $dac_bits
  let level = -10
  meas tran level find v($name) at=$&before
  let dac_before = dac_before + dac_weight[$&i]*(level gt threshold)
  let i = i + 1
end
echo "dac_before_disable = $&dac_before"

let pass = 0
repeat 2
  if pass eq 0
    let at = edge(1, 0) - 250n
  else
    let at = edge(4, 53) + 250n
  end
  let dac = 0
  let i = 0
  foreach name $dac_bits
    let level = -10
    meas tran level find v($name) at=$&at
    if level lt -1
      let failures = failures + 1
      echo "failed: $name while disabled"
    end
    let dac = dac + dac_weight[$&i]*(level gt threshold)
    let i = i + 1
  end
  let code = 0
  let i = 0
  foreach name $code_bits
    let level = -10
    meas tran level find v($name) at=$&at
    if level lt -1
      let failures = failures + 1
      echo "failed: $name while disabled"
    end
    let code = code + weight[$&i]*(level gt threshold)
    let i = i + 1
  end
  echo "disabled at $&at s: dac = $&dac, code = $&code"
  if dac ne 512 | code ne 0
    let failures = failures + 1
    echo "failed: dac or code while disabled"
  end

  foreach name $high_when_disabled
    let level = -10
    meas tran level find v($name) at=$&at
    if level lt (supply - 0.01)
      let failures = failures + 1
      echo "failed: $name while disabled at $&level V"
    end
  end
  foreach name $low_when_disabled
    let level = 10
    meas tran level find v($name) at=$&at
    if level gt 0.01
      let failures = failures + 1
      echo "failed: $name while disabled at $&level V"
    end
  end
  let pass = pass + 1
end

echo "failures = $&failures"
.endc

.end
