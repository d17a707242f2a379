stress fixture deck with a test port, whose core-side devices stay out of the clamp and trigger figure
* the kit models are not loaded, only the netlist structure is read
.include cells.spice

.subckt port vddio vx vss vccd kick sense glow
* rail side: the kick switch into DET
xnj det kinj vx vx sky130_fd_pr__nfet_01v8 w=4 l=0.15
* core side: the TEST_KICK pull-down and the sense buffer
xnw kick vx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8
xps1 sb glow vccd vccd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xns1 sb glow vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xps2 sense sb vccd vccd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xns2 sense sb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
* core side: the rail-down detector's nfet, whose drain swings up to VCCD
xnv vxlow vx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
.ends port

.subckt bolster_clamp vddio vss vccd kick sense
xladder vddio vmid vss ladder
xbig vx glow vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 mult=1
xport vddio vx vss vccd kick sense glow port
.ends bolster_clamp

vsup rail 0 dc 3.3
vpin rail vddio 0
XDUT vddio 0 vccd kick sense bolster_clamp

.tran 1n 1u
.end
