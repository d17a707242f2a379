* pad_cap: small-signal capacitance at PAD, from the charge that a 100 mV step centred on half the rail draws
.include spice/pad_diodes.spice

VRAIL vddio 0 {vdd}
VPAD pad 0 pwl(0 {vdd/2 - 0.05} 20p {vdd/2 - 0.05} 20.5p {vdd/2 + 0.05})
XDUT pad vddio 0 pad_diodes

* The kit's up diode card leaves about 1e-11 Ohm in series with PAD, so round-off puts a few uA of
* noise on VPAD's current. We make the step 0.5 ps long and read its charge over 1.5 ps, where that
* noise stays near 0.1% of the answer.
.control
set num_threads=1
save v(pad) i(vpad)
tran 0.01p 25p
write pad_cap.raw
.endc
.end
