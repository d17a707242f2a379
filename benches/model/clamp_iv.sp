* clamp_iv: the clamp stack with its gates driven as in a zap, at two currents
.include spice/clamp_stack.spice

* gates and VX as the trigger holds them through a zap: GHI at the rail, GLOW and VX at half
XCLAMP vddio vmid ghi glow vx 0 clamp_stack
EGHI ghi 0 vddio 0 1
EGLOW glow 0 vddio 0 0.5
EVX vx 0 vddio 0 0.5

* the stack's isolated p-well junctions, with the cards of spice/bolsterclamp.spice: the resistor-free
* p-well card, and the ps2dn anode on the ground node
XDSW vmid vddio sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=1989 perim=181.9
XDSN 0 vddio sky130_fd_pr__model__parasitic__diode_ps2dn area=2290 perim=194.7

* 0.6 A, then 1.2 A, about the peak of a 2 kV zap
IZAP 0 vddio pwl(0 0 50n 0.6 400n 0.6 450n 1.2 800n 1.2)
CDEC vddio 0 100p

.control
set num_threads=1
save v(vddio)
tran 1n 800n 0 1n uic
write clamp_iv.raw
.endc
.end
