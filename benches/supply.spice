lenif supply step at 100 nA

.include spice/lenif_integrator.spice
.include spice/lenif_comp.spice
.include spice/lenif_top.spice

* the known-answer runs step a reference alone and hold the supply
.param supply_share=1 vref_step=0 vpre_step=0
* the window of eight intervals before the step must start after lock, about 26 us in at ff_hot
.param step_at=70u

vsupply vdd 0 pwl(0 {vdd} {step_at} {vdd} {step_at + 1u} {vdd + supply_share * vstep})
vground vss 0 0

* references through their source resistance
vref_source vref_ideal vss pwl(0 0.65 {step_at} 0.65 {step_at + 1u} {0.65 + vref_step})
rref vref_ideal vref 100
vpre_source vpre_ideal vss pwl(0 0.15 {step_at} 0.15 {step_at + 1u} {0.15 + vpre_step})
rpre vpre_ideal vpre 100

* input: 1:100 sense mirror with a 10 V Early voltage, 1 us ramps
vset iset vss pwl(0 0 0.5u 0 1.5u 100n)
bin vss iin i = v(iset) * (1 + (0.65 - v(iin)) / 10)
cin iin vss 0.5p

xdut vdd vss vref vpre iin pulse lenif_top
cpulse pulse vss 20f

* vint starts above vth at every corner, because a held request has no operating point
.ic v(xdut.vint)=1.05 v(iin)=0.65

.control
set wr_singlescale
set wr_vecnames
save iset pulse vdd vref_ideal vpre_ideal xdut.ph1
* At a 100 ns maximum step a trip now and then came about 30 ns late with no later one
* early, which moved an eight-interval window by up to 0.07%. At 10 ns none does.
tran 10n 150u 0 10n
let step = v(vdd) + v(vref_ideal) + v(vpre_ideal)
let ph1 = v(xdut.ph1)
wrdata supply.txt iset pulse vdd step ph1
rusage everything
.endc
.end
