* cdm_cap: the die's own capacitance at VDDIO and at PAD, unpowered, from a small-signal run
.include spice/pad.spice
.include spice/bolsterclamp.spice
.include benches/cdm_receiver.spice

* VDDIO against VSS first, then PAD with VDDIO held at VSS
VRAIL vddio 0 dc 0 ac 1
IPAD 0 pad dc 0 ac 0

XDUT vddio 0 vccd kick sense bolsterclamp
XPAD pad vddio 0 pad
XRX pad vccd 0 rxout cdm_receiver
CCORE vccd 0 100p
RCORE vccd 0 10meg
RK kick 0 10k
CSENSE sense 0 20f

.control
set num_threads=1
ac dec 1 1e6 1e9
let crail = imag(-i(vrail)) / (2 * pi * frequency)
let vddio_cap_1mhz_pf = crail[0] * 1e12
let vddio_cap_100mhz_pf = crail[2] * 1e12
let vddio_cap_1ghz_pf = crail[3] * 1e12
print vddio_cap_1mhz_pf vddio_cap_100mhz_pf vddio_cap_1ghz_pf

alter @vrail[acmag] = 0
alter @ipad[acmag] = 1
ac dec 1 1e6 1e9
let cpad = -1 / (2 * pi * frequency * imag(v(pad)))
let pad_cap_1mhz_pf = cpad[0] * 1e12
let pad_cap_1ghz_pf = cpad[3] * 1e12
print pad_cap_1mhz_pf pad_cap_1ghz_pf
.endc
.end
