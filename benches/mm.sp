* mm: machine-model zap into the unpowered rail
.include spice/bolsterclamp.spice
.param vzap=200

* machine model: 200 pF charged to {vzap}, 0.5 uH and the arc
* The arc is 10 to 20 Ohm (High Voltage Tolerant ESD Protection Circuit for Plug and Play Devices,
* section 4.2). We take 10 Ohm, the least damping, so the peak current and the reverse swing are the largest.
CMM charge 0 200p ic={vzap}
LMM charge arc 0.5u
RARC arc rail 10

* rail with its 1 nF of decoupling, unpowered
CDEC rail 0 1n
RBLEED rail 0 10meg
VPIN rail vddio 0
XDUT vddio 0 vccd kick sense bolsterclamp

* core side off, tester lines through their own impedance
RCC vccd 0 1k
RK kick 0 10k
CSENSE sense 0 20f

* Gear integration: the trapezoidal rule rings point to point in the 0.5 uH once the zap has died down
.option method=gear

.control
set num_threads=1
* every node voltage, without the kit models' internal body nodes, which are three quarters of the file
save nointernals
tran 50p 5u 0 0.5n uic
write mm.raw
.endc
.end
