dahcorr full scale at 0.4 V input common mode, a crossing run outside CI
.include fullscale.inc

* after the harness's own value, so this one holds
.param vcm=0.4
.end
