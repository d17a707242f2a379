* vmid_step: the mid node's answer to a rail step while a test kick holds the clamp on
.include spice/bolsterclamp.spice

* bench supply: 10 us ramp, steady, then 100 mV up at 30.6 us and back at 30.9 us
VSUP sup 0 pwl(0 0 10u {vdd} 30.6u {vdd} 30.601u {vdd + 0.1} 30.9u {vdd + 0.1} 30.901u {vdd})
RSUP sup s1 0.3
LSUP s1 rail 2n
CDEC rail 0 1n
VPIN rail vddio 0
XDUT vddio 0 vccd kick sense bolsterclamp

* core supply on; kick of 200 ns at 30 us, so the clamp is on through both steps
VCC vc 0 {vcore}
RCC vc vccd 10
VK k 0 pwl(0 0 30u 0 30.001u {vcore} 30.2u {vcore} 30.201u 0)
RK k kick 100
CSENSE sense 0 20f

* Gear integration: trapezoidal rule rings point to point in the 2 nH and 1 nF supply
.option method=gear

.control
set num_threads=1
save v(vddio) i(vpin) v(xdut.vx) v(xdut.vmid) v(xdut.ghi) v(xdut.glow)
tran 1n 31u 30.5u 1n uic
write vmid_step.raw
.endc
.end
