* pad_hbm: 2 kV HBM zaps into the pad with the whole clamp, unpowered
.include spice/pad.spice
.include spice/bolsterclamp.spice
.param vzap=2000

* HBM source: 100 pF and 1.5 kOhm, 10 ns edge
* EZAP's gain sets the polarity, and the tester ground goes to VSS or VDDIO through RTVSS or RTVDD.
VZAP charge 0 pwl(0 0 10n {vzap})
EZAP hv tester charge 0 1
CZAP hv hc 100p
RZAP hc zap 1.5k
VPAD zap pad 0
* 10 mOhm and 1 GOhm, since the positive zap stalled with 1 mOhm and 1e12 Ohm
RTVSS tester 0 10m
RTVDD tester vddio 1g

* Node 0 is VSS in every mode: the clamp's ps2dn card needs its anode on the bench ground.
* The bleed holds the floating rail, VDDIO or VSS, to the grounded one before the zap.
CDEC vddio 0 1n
RBLEED vddio 0 10meg
XPAD pad vddio 0 pad
XDUT vddio 0 vccd kick sense bolsterclamp

* core side off, tester lines through their own impedance
RCC vccd 0 1k
RK kick 0 10k
CSENSE sense 0 20f

.control
set num_threads=1
* every node voltage, without the kit models' internal body nodes, which are three quarters of the file
save nointernals

* ngspice 45 carries a junction's sidewall charge above fcs*php on with the bottom junction's terms,
* so the charge jumps there and a negative zap stalls as the down diode passes 0.1 V. We move both
* joins to the origin, which leaves the reverse-biased junction exactly as the kit has it.
altermod d.xpad.xpair.xdup.dsky130_fd_pr__diode_pd2nw_05v5 fc=1e-4 fcs=1e-4
altermod d.xpad.xpair.xddn.dsky130_fd_pr__diode_pw2nd_05v5 fc=1e-4 fcs=1e-4

* 1 us runs: PAD peaks by 15 ns and every figure is set within 1 us at every corner, as 5 us
* runs showed.

* PAD against VSS, VDDIO floating
tran 50p 1u 0 0.5n uic
write pad_ps.raw
alter ezap gain=-1
tran 50p 1u 0 0.5n uic
write pad_ns.raw

* PAD against VDDIO, VSS floating
alter rtvss 1g
alter rtvdd 10m
alter ezap gain=1
tran 50p 1u 0 0.5n uic
write pad_pd.raw
alter ezap gain=-1
tran 50p 1u 0 0.5n uic
write pad_nd.raw
.endc
.end
