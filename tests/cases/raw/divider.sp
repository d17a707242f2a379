reader fixture, ngspice -b divider.sp writes divider.raw beside this deck when the tests run
* an RC divider behind a 0 V pin source, named the way the benches name things
.subckt half top bot
r1 top mid 10k
r2 mid bot 10k
c1 mid bot 1p
.ends

vsup rail 0 pwl(0 0 10n 3.3)
vpin rail vddio 0
xdut vddio 0 half

.tran 1n 200n
.save all
.control
run
write divider.raw
.endc
.end
