* cdm_receiver: a 3.3 V-tolerant input of 1.8 V devices behind the signal pad
.subckt cdm_receiver PAD VCCD VSS OUT

* pass device, gate on VCCD: INNER stops a threshold below VCCD, so a 3.6 V pad never reaches the
* first gate. 4 um passes a 100 MHz edge into the inverter with room to spare.
XNP PAD VCCD INNER VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* first gate, a 2:1 inverter on VCCD, the smallest that drives the next gate in a few tens of ps
XPI OUT INNER VCCD VCCD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI OUT INNER VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the next gate
COUT OUT VSS 5f

* No series resistor or clamp at INNER. In the CDM runs INNER stays between -1.4 V and VSS behind the
* pass device, and neither would relieve the pass device itself, whose drain is the pad.
.ends cdm_receiver
