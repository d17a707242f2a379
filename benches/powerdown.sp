* powerdown: the rail falls to 0 V with the core supply on, and rests there
.include spice/bolsterclamp.spice

* fall time; 10 us for the row, 1 us for a faster unplug
.param tfall = 10u

* rail up in 10 us, settled by 30 us, then down to 0 V in tfall
VSUP sup 0 pwl(0 0 10u {vdd} 30u {vdd} {30u + tfall} 0)
RSUP sup s1 0.3
LSUP s1 rail 2n
CDEC rail 0 1n
VPIN rail vddio 0
XDUT vddio 0 vccd kick sense bolsterclamp

* core supply stays on through the fall
VCC vc 0 {vcore}
RCC vc vccd 1
CCC vccd 0 100p

* TEST_KICK driven low; TRIG_SENSE into a standard buffer
VK k 0 0
RK k kick 100
XSENSE sense 0 0 vccd vccd sense_out sky130_fd_sc_hd__buf_1
CSENSE sense 0 10f

* Gear integration: trapezoidal rule rings point to point in the 2 nH and 1 nF supply
.option method=gear

.control
set num_threads=1
* every node, with the internal ones: the buffer's mid node has a '#' in its name, which nointernals drops
save all
tran 2n 50u 0 20n uic
write powerdown.raw
.endc
.end
