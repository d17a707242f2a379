* macro_hbm2k: 2 kV HBM zap into the unpowered rail of the drawn macro, extracted
.param vzap=2000

* HBM source: 100 pF and 1.5 kOhm, 10 ns edge
VZAP hv 0 pwl(0 0 10n {vzap})
CZAP hv hc 100p
RZAP hc rail 1.5k

* rail with its 1 nF of decoupling, unpowered
CDEC rail 0 1n
* tester bleed, keeps the unpowered rail at 0 V before the zap
RBLEED rail 0 10meg
VPIN rail vddio 0
XDUT vddio 0 vccd kick sense bolsterclamp

* isolated p-well junctions, which Magic does not extract and LVS refuses
* The extraction is flat, so each well reaches its net by the name that the extraction gives it inside
* XDUT (vx, vmid, xport_qk). Cards, areas and perimeters are those of spice/bolsterclamp.spice, with
* every anode at VSS on the ground node.
XDCW xdut.vx vddio sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=758.3 perim=167.8
XDCN 0 vddio sky130_fd_pr__model__parasitic__diode_ps2dn area=1037.1 perim=180.6
XDPQW xdut.xport_qk vddio sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=61.7 perim=32.6
XDPQN 0 vddio sky130_fd_pr__model__parasitic__diode_ps2dn area=124.1 perim=45.4
XDPVW xdut.vx vddio sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=172.0 perim=54.0
XDPVN 0 vddio sky130_fd_pr__model__parasitic__diode_ps2dn area=268.7 perim=66.8
XDSW xdut.vmid vddio sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=1989 perim=181.9
XDSN 0 vddio sky130_fd_pr__model__parasitic__diode_ps2dn area=2290 perim=194.7

* core side off, tester lines through their own impedance
RCC vccd 0 1k
RK kick 0 10k
CSENSE sense 0 20f

.control
set num_threads=1
* every node voltage, without the kit models' internal body nodes, which are three quarters of the file
save nointernals
tran 50p 5u 0 0.5n uic
write hbm.raw
.endc
.end
