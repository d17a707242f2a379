* repeat_kick: a train of test kicks fires the clamp on a steady rail
.include spice/bolsterclamp.spice

.param interval=300u
.csparam interval={interval}

* bench supply: 10 us ramp, then steady
VSUP sup 0 pwl(0 0 10u {vdd})
RSUP sup s1 0.3
LSUP s1 rail 2n
CDEC rail 0 1n
VPIN rail vddio 0
XDUT vddio 0 vccd kick sense bolsterclamp

* core supply on; kicks of 200 ns from 30 us, one each interval
VCC vc 0 {vcore}
RCC vc vccd 10
VK k 0 pulse(0 {vcore} 30u 1n 1n 200n {interval})
RK k kick 100
CSENSE sense 0 20f

* Gear integration: trapezoidal rule rings point to point in the 2 nH and 1 nF supply
.option method=gear

.control
set num_threads=1
* every node voltage, without the kit models' internal body nodes, which are three quarters of the file
save nointernals
let stop = 30u + 10 * interval
* at most 25 ns a step: with 100 ns the solver stepped over a whole 30 ns release in one step
* (64 ns at ss_cold) and printed a stress that the resolved release does not reach
tran 2n $&stop 0 25n uic
write repeat_kick.raw
.endc
.end
