* dahcorr 10-bit binary CDAC, typed out by tools/gen_cdac.tcl; do not edit
.include cdac_array.spice
.include cdac_switch.spice

.subckt cdac top bal vref tie pull d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 avdd avss
Xarray top bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 avss cdac_array
Xswitch top bal vref tie pull d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 avdd avss cdac_switch

* wires between the array's pins and the switches
* The switches sit below the array's bus end: about 60 um of Metal3 for each bottom
* net, and 60 um of TopMetal2 from the array's top pin to the top-plate switches.
CWTOP top avss 6f
CWBOT9 bot9 avss 6f
CWBOT8 bot8 avss 6f
CWBOT7 bot7 avss 6f
CWBOT6 bot6 avss 6f
CWBOT5 bot5 avss 6f
CWBOT4 bot4 avss 6f
CWBOT3 bot3 avss 6f
CWBOT2 bot2 avss 6f
CWBOT1 bot1 avss 6f
CWBOT0 bot0 avss 6f
.ends cdac
