* bolsterclamp: top level
.subckt bolsterclamp VDDIO VSS VCCD TEST_KICK TRIG_SENSE
XCLAMP VDDIO VMID GHI GLOW VX VSS clamp_stack
XCORE VDDIO VX VSS DET VMID GHI GLOW trigger_core
XPORT VDDIO VX VSS VCCD TEST_KICK DET GLOW TRIG_SENSE test_port

* the drawn core's isolated p-well at VX: its two junctions, which Magic does not extract
XDCW VX VDDIO sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=522 perim=122
XDCN VSS VDDIO sky130_fd_pr__model__parasitic__diode_ps2dn area=727 perim=135

* wire estimates: the gate buses run the length of the clamp array
CWGH GHI VX 150f
CWGL GLOW VSS 150f
CWM VMID VSS 100f
CWD DET VX 10f
CWX VX VSS 50f
.ends bolsterclamp
