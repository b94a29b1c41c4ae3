lenif function, rates at 100 nA and 1 uA and supply current

.include spice/lenif_integrator.spice
.include spice/lenif_comp.spice
.include spice/lenif_top.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* references through their source resistance
vref_source vref_ideal vss 0.65
rref vref_ideal vref 100
vpre_source vpre_ideal vss 0.15
rpre vpre_ideal vpre 100

* input: 1:100 sense mirror with a 10 V Early voltage, 1 us ramps
vset iset vss pwl(0 0 0.5u 0 1.5u 100n 61.5u 100n 62.5u 1u 80u 1u)
bin vss iin i = v(iset) * (1 + (0.65 - v(iin)) / 10)
cin iin vss 0.5p

xdut vdd vss vref vpre iin pulse lenif_top

* counter input and its wire
cpulse pulse vss 20f

* vint starts above vth at every corner, because a held request has no
* operating point and ngspice would fall back to a transient one
.ic v(xdut.vint)=1.05 v(iin)=0.65

.control
save iset pulse xdut.fire iin vref vdd vsupply#branch
tran 10n 80u 0 20n
let fire = v(xdut.fire)
let idd = -i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata function.txt iset pulse fire iin vref idd vdd
.endc
.end
