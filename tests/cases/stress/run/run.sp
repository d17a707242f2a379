stress fixture deck, two levels of subcircuits around kit transistors
* the kit models are not loaded, only the netlist structure is read
.include cells.spice
.include "spice/clamp_core.spice"
.param vdd=3.3

vsup rail 0 dc {vdd}
vpin rail vddio 0 ; current into the clamp
XDUT vddio 0 bolster_clamp

.tran 1n 1u
.control
run
write stress.raw
.endc
.end
