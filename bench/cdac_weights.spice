dahcorr CDAC array: bit weights, top-plate and bottom-net capacitances, and the kit's unit
* Every pin sits at AC ground in a source of its own, and one is driven at a time, so the
* current in a pin's source is the capacitance between the driven pin and that pin alone.

Xarray top bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 avss cdac_array
vtop top 0 dc 0 ac 0
vavss avss 0 0
vbot9 bot9 0 dc 0 ac 0
vbot8 bot8 0 dc 0 ac 0
vbot7 bot7 0 dc 0 ac 0
vbot6 bot6 0 dc 0 ac 0
vbot5 bot5 0 dc 0 ac 0
vbot4 bot4 0 dc 0 ac 0
vbot3 bot3 0 dc 0 ac 0
vbot2 bot2 0 dc 0 ac 0
vbot1 bot1 0 dc 0 ac 0
vbot0 bot0 0 dc 0 ac 0

* lone kit unit, driven with the top plate
Xunit unit unit_sense cap_cmim w=3.3u l=3.3u
vunit unit 0 dc 0 ac 0
vunit_sense unit_sense 0 0

.control
set numdgt = 10
set freq = 1e6
let omega = 2 * pi * $freq

* each bit to top, and to everything else
foreach bit 9 8 7 6 5 4 3 2 1 0
  alter vbot$bit acmag=1
  ac lin 1 $freq $freq
  let c{$bit}_ff = 1e15 * imag(i(vtop)) / omega
  let bot{$bit}_other_ff = -1e15 * imag(i(vbot$bit)) / omega - c{$bit}_ff
  print c{$bit}_ff bot{$bit}_other_ff
  alter vbot$bit acmag=0
end

* top plate to avss
alter vtop acmag=1
alter vunit acmag=1
ac lin 1 $freq $freq
let top_avss_ff = 1e15 * imag(i(vavss)) / omega
let unit_ff = 1e15 * imag(i(vunit_sense)) / omega
print top_avss_ff unit_ff
.endc
.end
