* clamp_on: the clamp stack alone at the 2 kV HBM peak, 1.33 A, its gates driven from the rail as in a zap
.include spice/clamp_stack.spice

XDUT vddio vmid ghi glow vx 0 clamp_stack

* the drawn isolated p-well's two junctions, 57.5 x 39.8 um of deep n-well with a 54.3 x 36.6 um p-well
* The p-well junction takes the kit's card without series resistance. The combined card leaves 3e-13 Ohm
* inside VMID, and its round-off swamps the leakage that sets VMID.
XDSW vmid vddio sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=1989 perim=181.9
* Keep this anode on the bench's ground node, since the combined card has the same rs.
XDSN 0 vddio sky130_fd_pr__model__parasitic__diode_ps2dn area=2290 perim=194.7

* The gates are fed through the drivers' on-resistance: XP3 (25 fingers) from the rail and XPL3 (20 fingers)
* from VX, each with its gate at the far rail, so |Vgs| is half the rail. An operating-point run at 50 mV
* across, |Vgs| 2.0 V, gives 28 and 35 Ohm at ss_hot (25 and 31 Ohm at tt), and we take the ss_hot values.
RP3 vddio ghi 28
RPL3 vx glow 35
EVX vx 0 vddio 0 0.5

* 1.33 A after a 10 ns rise, held until the stack and VMID have settled
IZAP 0 vddio pwl(0 0 10n 1.33)
CDEC vddio 0 100p

.control
set num_threads=1
save v(vddio) v(vmid) v(ghi) v(glow)
tran 0.5n 300n 0 0.5n uic
write clamp_on.raw
.endc
.end
