dahcorr full scale at 0.6 V input common mode, a crossing run outside CI
.include fullscale.inc

* after the harness's own value, so this one holds
.param vcm=0.6
.end
