* bolsterclamp: top level
.subckt bolsterclamp VDDIO VSS VCCD TEST_KICK TRIG_SENSE
XCLAMP VDDIO VMID GHI GLOW VX VSS clamp_stack
XCORE VDDIO VX VSS DET VMID GHI GLOW trigger_core
XPORT VDDIO VX VSS VCCD TEST_KICK DET GLOW TRIG_SENSE test_port

* the drawn core's isolated p-well at VX: its two junctions, which Magic does not extract. The deep
* n-well is 76.8 x 13.5 um, and the p-well is what its n-well ring leaves, 1.6 um in on each side
XDCW VX VDDIO sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=758.3 perim=167.8
XDCN VSS VDDIO sky130_fd_pr__model__parasitic__diode_ps2dn area=1037.1 perim=180.6

* the drawn test port's isolated p-wells, at QK and at VX, likewise
* QK is no port of test_port, so its junction reaches the net by name inside XPORT.
XDPQW XPORT.QK VDDIO sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=61.7 perim=32.6
XDPQN VSS VDDIO sky130_fd_pr__model__parasitic__diode_ps2dn area=124.1 perim=45.4
XDPVW VX VDDIO sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=172.0 perim=54.0
XDPVN VSS VDDIO sky130_fd_pr__model__parasitic__diode_ps2dn area=268.7 perim=66.8

* the drawn clamp stack's isolated p-well at VMID, likewise
* The p-well junction takes the kit's card without series resistance. The combined card
* leaves 3e-13 ohm inside VMID, and its round-off swamps the leakage that sets VMID.
XDSW VMID VDDIO sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=1989 perim=181.9
* Keep this anode on the benches' ground node, since the combined card has the same rs.
XDSN VSS VDDIO sky130_fd_pr__model__parasitic__diode_ps2dn area=2290 perim=194.7

.ends bolsterclamp
