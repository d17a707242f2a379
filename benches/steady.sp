* steady: device stress on a settled rail
.include spice/bolsterclamp.spice

VSUP sup 0 pwl(0 0 10u {vdd})
RSUP sup s1 0.3
LSUP s1 rail 2n
CDEC rail 0 1n
VPIN rail vddio 0
XDUT vddio 0 vccd kick sense bolsterclamp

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
tran 10n 50u 0 200n uic
write steady.raw
.endc
.end
