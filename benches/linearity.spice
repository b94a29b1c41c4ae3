lenif linearity, one transient for each decade point

.include benches/points.inc

.control
set wr_singlescale
set wr_vecnames
save iset pulse xdut.fire iin vref vdd vsupply#branch

* the maximum step scales with the period, since trip timing drops out of the rate
tran 10n 13u 0 20n
let fire = v(xdut.fire)
let idd = -i(vsupply)
wrdata linearity_1u.txt iset pulse fire iin vref vdd idd

alterparam level=100n
alterparam lock=100n
reset
tran 10n 92u 0 100n
let fire = v(xdut.fire)
let idd = -i(vsupply)
wrdata linearity_100n.txt iset pulse fire iin vref vdd idd

alterparam level=10n
reset
tran 10n 720u 0 400n
let fire = v(xdut.fire)
let idd = -i(vsupply)
wrdata linearity_10n.txt iset pulse fire iin vref vdd idd

alterparam level=1n
reset
tran 10n 6.7m 0 2u
let fire = v(xdut.fire)
let idd = -i(vsupply)
wrdata linearity_1n.txt iset pulse fire iin vref vdd idd
rusage everything
.endc
.end
