* hbm3k: 3 kV HBM zap into the unpowered rail
.include spice/bolsterclamp.spice
.param vzap=3000

* HBM source: 100 pF and 1.5 kOhm, 10 ns edge
VZAP hv 0 pwl(0 0 10n {vzap})
CZAP hv hc 100p
RZAP hc rail 1.5k

* rail with its 1 nF of decoupling, unpowered
CDEC rail 0 1n
* tester bleed, keeps the unpowered rail at 0 V before the zap
RBLEED rail 0 10meg
VPIN rail vddio 0
XDUT vddio 0 vccd kick sense bolsterclamp

* core side off, tester lines through their own impedance
RCC vccd 0 1k
RK kick 0 10k
CSENSE sense 0 20f

.control
set num_threads=1
* every node voltage, without the kit models' internal body nodes, which are three quarters of the file
save nointernals
tran 50p 5u 0 0.5n uic
write hbm.raw
.endc
.end
