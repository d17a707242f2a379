* kick: a test kick fires the clamp on a steady rail
.include spice/bolsterclamp.spice

* bench supply: 10 us ramp, then steady
VSUP sup 0 pwl(0 0 10u {vdd})
RSUP sup s1 0.3
LSUP s1 rail 2n
CDEC rail 0 1n
VPIN rail vddio 0
XDUT vddio 0 vccd kick sense bolsterclamp

* core supply on; kick of 200 ns (ten 50 MHz cycles) at 30 us
VCC vc 0 {vcore}
RCC vc vccd 10
VK k 0 pwl(0 0 30u 0 30.001u {vcore} 30.2u {vcore} 30.201u 0)
RK k kick 100
* stuck-high kick for the second run, picked by its series resistor
VKH kh 0 pwl(0 0 30u 0 30.001u {vcore})
RKH kh kick 1e12
CSENSE sense 0 20f

* Gear integration: trapezoidal rule rings point to point in the 2 nH and 1 nF supply
.option method=gear

.control
set num_threads=1
* every node voltage, without the kit models' internal body nodes, which are three quarters of the file
save nointernals
tran 1n 36u 0 2n uic
write kick.raw

* TEST_KICK stuck high from 30 us: the one-shot must end the injection
alter rk 1e12
alter rkh 100
tran 1n 40u 0 2n uic
write kick_held.raw
.endc
.end
