* slowramp: 1 ms rail ramp to {vdd}, core supply on and off
.include spice/bolsterclamp.spice

VSUP sup 0 pwl(0 0 10u 0 1010u {vdd})
RSUP sup s1 0.3
LSUP s1 rail 2n
CDEC rail 0 1n
VPIN rail vddio 0
XDUT vddio 0 vccd kick sense bolsterclamp

* core supply on or off, picked by its series resistor
VCON con 0 {vcore}
VCOFF coff 0 0
RCON con vccd 10
RCOFF coff vccd 1e12

VK k 0 0
RK k kick 1k
CSENSE sense 0 20f

.option method=gear

.control
set num_threads=1
* every node voltage, without the kit models' internal body nodes, which are three quarters of the file
save nointernals
tran 10n 1050u 0 1u uic
write ramp_core_on.raw

alter rcon 1e12
alter rcoff 10
tran 10n 1050u 0 1u uic
write ramp_core_off.raw
.endc
.end
