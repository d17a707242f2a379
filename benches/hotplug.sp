* hotplug: rail plugged in 1 us, then core supply sequencing on a live rail
.include spice/bolsterclamp.spice

* rail 0 to {vdd} in 1 us from 0.5 us
VSUP sup 0 pwl(0 0 0.5u 0 1.5u {vdd})
RSUP sup s1 0.3
LSUP s1 rail 2n
CDEC rail 0 1n
VPIN rail vddio 0
XDUT vddio 0 vccd kick sense bolsterclamp

* core supply: one of four sources at a time, picked by its series resistor
VCON con 0 {vcore}
VCOFF coff 0 0
VCFAST cfast 0 pwl(0 0 5u 0 5.01u {vcore})
VCSLOW cslow 0 pwl(0 0 5u 0 15u {vcore})
RCON con vccd 10
RCOFF coff vccd 1e12
RCFAST cfast vccd 1e12
RCSLOW cslow vccd 1e12

VK k 0 0
RK k kick 1k
CSENSE sense 0 20f

* Gear integration: trapezoidal rule rings point to point in the 2 nH and 1 nF supply
.option method=gear

.control
set num_threads=1
* every node voltage, without the kit models' internal body nodes, which are three quarters of the file
save nointernals
tran 2n 8u 0 20n uic
write hotplug_core_on.raw

alter rcon 1e12
alter rcoff 10
tran 2n 8u 0 20n uic
write hotplug_core_off.raw

alter rcoff 1e12
alter rcfast 10
tran 2n 20u 0 20n uic
write core_ramp_fast.raw

alter rcfast 1e12
alter rcslow 10
tran 2n 20u 0 20n uic
write core_ramp_slow.raw
.endc
.end
