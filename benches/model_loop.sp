Lenif model, the whole oscillator at ${current_label} at corner ${corner}
.include "${header}"
.include "${netlist}"
.include "${root}/spice/lenif_integrator.spice"
.include "${root}/spice/lenif_comp.spice"
.include "${root}/spice/lenif_top.spice"
${seed}

vvdd vdd 0 ${vdd}
vvss vss 0 0
vvref vref_source 0 0.65
rvref vref_source vref 100
vvpre vpre_source 0 0.15
rvpre vpre_source vpre 100

* input: 1:100 sense mirror with a 10 V Early voltage, 1 us ramp
vset iset vss pwl(0 0 0.5u 0 1.5u ${current})
bin vss iin i = v(iset) * (1 + (0.65 - v(iin)) / 10)
cin iin vss 0.5p

xdut vdd vss vref vpre iin pulse lenif_top
cpulse pulse vss 20f

* vint starts above vth at every corner
.ic v(xdut.vint)=1.05 v(iin)=0.65

.control
set wr_singlescale
set wr_vecnames
save iset pulse vdd
tran ${step} ${stop} 0 ${max_step}
rusage everything
wrdata ${record} iset pulse vdd
.endc
.end
