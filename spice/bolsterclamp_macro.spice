* bolsterclamp: the drawn macro as LVS sees it, the three leaves without well junctions or wire estimates
.subckt bolsterclamp VDDIO VSS VCCD TEST_KICK TRIG_SENSE
XCLAMP VDDIO VMID GHI GLOW VX VSS clamp_stack
XCORE VDDIO VX VSS DET VMID GHI GLOW trigger_core
XPORT VDDIO VX VSS VCCD TEST_KICK DET GLOW TRIG_SENSE test_port
.ends bolsterclamp
