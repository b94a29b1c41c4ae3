* whole oscillator at one input level, shared by the linearity and range benches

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
* Low levels lock at 100 nA first, because the first packet would otherwise
* wait for vint to walk down from its starting point to vth.
.param level=1u lock=1u
vset iset vss pwl(0 0 0.5u 0 1.5u {lock} 25u {lock} 26u {level})
bin vss iin i = v(iset) * (1 + (0.65 - v(iin)) / 10)
cin iin vss 0.5p

xdut vdd vss vref vpre iin pulse lenif_top
cpulse pulse vss 20f

* vint starts above vth at every corner, because a held request has no operating point
.ic v(xdut.vint)=1.05 v(iin)=0.65
