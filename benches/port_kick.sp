* port_kick: a test kick pulls DET down through the port, and GLOW comes back as TRIG_SENSE
.include spice/test_port.spice

* powered rail, VX held at half of it, core supply on
VDD vddio 0 {vdd}
VHALF vx 0 {vdd/2}
VCC vccd 0 {vcore}
XDUT vddio vx 0 vccd kick det glow sense test_port

* the port's isolated wells, which Magic does not extract: QK's well then VX's, each p-well to its
* deep n-well and the deep n-well to the substrate. QK is reached by its name inside XDUT.
XDPQW xdut.qk vddio sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=61.7 perim=32.6
XDPQN 0 vddio sky130_fd_pr__model__parasitic__diode_ps2dn area=124.1 perim=45.4
XDPVW vx vddio sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=172.0 perim=54.0
XDPVN 0 vddio sky130_fd_pr__model__parasitic__diode_ps2dn area=268.7 perim=66.8

* the detector's R1, C1 and INV1 on DET
XR1 vddio det vddio sky130_fd_pr__res_high_po w=0.35 l=100
XC1 vx det vx vx sky130_fd_pr__nfet_01v8 w=6 l=6
XPI pulse det vddio vddio sky130_fd_pr__pfet_01v8 w=4 l=0.15
XNI pulse det vx vx sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15

* INV1's trip, read from a copy of it whose input creeps from VX to the rail over the first 800 ns.
* We take the level where its output crosses the middle of the upper domain, because DET's width only
* matters where the detector switches. The standard pfet only turns on a threshold below the rail and
* the nfet is a low-threshold one, so the trip lies 0.66 to 0.93 V above VX over the corners
* (0.77 V at tt), not at mid-domain.
VCREEP creep 0 pwl(0 0 800n 1)
ECREEP trip_in vx creep 0 {vdd/2}
XPT trip_out trip_in vddio vddio sky130_fd_pr__pfet_01v8 w=4 l=0.15
XNT trip_out trip_in vx vx sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15

* TEST_KICK from the core domain at 1 us, for the self-test's ten 50 MHz cycles
VKICK kick_source 0 pwl(0 0 1u 0 1.001u {vcore} 1.2u {vcore} 1.201u 0)
RKICK kick_source kick 100

* GLOW from VSS to VX after the kick, as a firing would drive it. 35 Ohm is XPL3's 100 um pfet
* in triode at tt with VX on its source.
VGLOW glow_source 0 pwl(0 0 1.3u 0 1.301u {vdd/2} 2.3u {vdd/2} 2.301u 0)
RGLOW glow_source glow 35
CSENSE sense 0 20f

.control
set num_threads=1
save nointernals
tran 0.1n 3u 0 0.2n
write port_kick.raw
.endc
.end
