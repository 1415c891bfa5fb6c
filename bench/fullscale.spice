dahcorr full scale: eight conversions, four sign pairs in both ranges
.include fullscale.inc
.end
