* ontime: 10 ns rail edge fires the clamp once
.include spice/bolsterclamp.spice

* bench supply: 0.3 Ohm and 2 nH into 1 nF on the rail
VSUP sup 0 pwl(0 0 200n 0 210n {vdd})
RSUP sup s1 0.3
LSUP s1 rail 2n
CDEC rail 0 1n
VPIN rail vddio 0
XDUT vddio 0 vccd kick sense bolsterclamp

* core supply on, kick held low by the tester
VCC vc 0 {vcore}
RCC vc vccd 10
VK k 0 0
RK k kick 1k
CSENSE sense 0 20f

* Gear integration: trapezoidal rule rings point to point in the 2 nH and 1 nF supply
.option method=gear

.control
set num_threads=1
* every node voltage, without the kit models' internal body nodes, which are three quarters of the file
save nointernals
tran 1n 6u 0 5n uic
write ontime.raw
.endc
.end
