* clamp top level, ladder plus the big device
.subckt bolster_clamp vddio vss
xladder vddio vmid vss ladder
rbias vddio vx 1k
xbig vx glow vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 mult=1
cgate glow vss 1p
.ends bolster_clamp
