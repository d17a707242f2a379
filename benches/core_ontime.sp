* core_ontime: the trigger core alone fires the clamp gates from a 10 ns rail edge
.include spice/trigger_core.spice
.include spice/clamp_stack.spice

* the core with the clamp stack, the well junctions of both and the gate bus wiring of the top
* level, less the test port; the cards are chosen as in spice/bolsterclamp.spice
.subckt core_load VDDIO VSS
XCORE VDDIO VX VSS DET VMID GHI GLOW trigger_core
XCLAMP VDDIO VMID GHI GLOW VX VSS clamp_stack
XDCW VX VDDIO sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=758.3 perim=167.8
XDCN VSS VDDIO sky130_fd_pr__model__parasitic__diode_ps2dn area=1037.1 perim=180.6
XDSW VMID VDDIO sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=1989 perim=181.9
XDSN VSS VDDIO sky130_fd_pr__model__parasitic__diode_ps2dn area=2290 perim=194.7
CWGH GHI VX 150f
CWGL GLOW VSS 150f
CWM VMID VSS 100f
CWD DET VX 10f
CWX VX VSS 50f
.ends core_load

VRAIL vddio 0 pwl(0 0 200n 0 210n {vdd})
XDUT vddio 0 core_load

.control
set num_threads=1
* every node voltage, without the kit models' internal body nodes, which are three quarters of the file
save nointernals
tran 1n 6u 0 5n uic
write ontime.raw
.endc
.end
