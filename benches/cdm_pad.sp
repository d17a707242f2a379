* cdm_pad: field-induced CDM, the charged die discharged through the signal pad
.include spice/pad.spice
.include spice/bolsterclamp.spice
.include benches/cdm_receiver.spice
.param vcdm=500

* CDM source: 4 pF of package against the field plate, 150 Ohm and 50 nH to the pogo pin (doc/cdm.md)
* Node 0 is VSS, because the kit's ps2dn card needs its anode on the bench ground. So the plate and
* the pogo pin move against the die: a body charged to vcdm is an empty one behind a step of vcdm,
* and the pogo pin stands vcdm below the plate from the touch on.
VCDM plate pogo pwl(0 0 10p {vcdm})
CBODY plate 0 4p
RDIS pogo arc 150
LDIS arc pin 50n
VPIN pad pin 0

* the die: clamp, one signal pad with its receiver, no decoupling off the die
XDUT vddio 0 vccd kick sense bolsterclamp
XPAD pad vddio 0 pad
XRX pad vccd 0 rxout cdm_receiver

* core side unpowered: VCCD held by the core's own decoupling, TEST_KICK by the self-test logic
CCORE vccd 0 100p
RCORE vccd 0 10meg
RK kick 0 10k
CSENSE sense 0 20f

.option abstol=1e-5 vntol=1e-5

.control
set num_threads=1

* ngspice 45 continues a junction's sidewall charge above fcs*php with the bottom junction's F1, so
* the charge jumps there and the run stops as soon as a kit junction is forward biased (at 0.1 V for
* pw2nd_05v5). We move both joins to 0 V, which leaves reverse bias exactly as the kit has it.
* The pw2dn card is one global model, so its line covers every isolated p-well's junction.
altermod d.xdut.xdcn.dsky130_fd_pr__model__parasitic__diode_ps2dn fc=1e-4 fcs=1e-4
altermod d.xdut.xdsn.dsky130_fd_pr__model__parasitic__diode_ps2dn fc=1e-4 fcs=1e-4
altermod d.xdut.xdpqn.dsky130_fd_pr__model__parasitic__diode_ps2dn fc=1e-4 fcs=1e-4
altermod d.xdut.xdpvn.dsky130_fd_pr__model__parasitic__diode_ps2dn fc=1e-4 fcs=1e-4
altermod d.xdut.xdcw.d1 fc=1e-4 fcs=1e-4
altermod d.xpad.xpair.xdup.dsky130_fd_pr__diode_pd2nw_05v5 fc=1e-4 fcs=1e-4
altermod d.xpad.xpair.xddn.dsky130_fd_pr__diode_pw2nd_05v5 fc=1e-4 fcs=1e-4

save nointernals @m.xdut.xclamp.xml.msky130_fd_pr__nfet_01v8[id] @m.xdut.xclamp.xmu.msky130_fd_pr__nfet_01v8[id]
tran 2p 10n 0 5p
write cdm.raw
.endc
.end
