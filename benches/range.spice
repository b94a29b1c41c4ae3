lenif range from 300 pA, one transient for each point

.include benches/points.inc

.control
set wr_singlescale
set wr_vecnames
save iset pulse xdut.fire vdd

* the maximum step scales with the period, since trip timing drops out of the rate
tran 10n 13u 0 20n
let fire = v(xdut.fire)
wrdata range_1u.txt iset pulse fire vdd

alterparam level=100n
alterparam lock=100n
reset
tran 10n 92u 0 100n
let fire = v(xdut.fire)
wrdata range_100n.txt iset pulse fire vdd

alterparam level=10n
reset
tran 10n 720u 0 400n
let fire = v(xdut.fire)
wrdata range_10n.txt iset pulse fire vdd

alterparam level=1n
reset
tran 10n 6.7m 0 2u
let fire = v(xdut.fire)
wrdata range_1n.txt iset pulse fire vdd

alterparam level=300p
reset
tran 10n 22m 0 2u
let fire = v(xdut.fire)
wrdata range_300p.txt iset pulse fire vdd
rusage everything
.endc
.end
