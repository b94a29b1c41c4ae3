Lenif model, packet charge in closed loop at corner ${corner}
.include "${header}"
.include "${netlist}"
.include "${root}/spice/lenif_integrator.spice"
.include "${root}/spice/lenif_comp.spice"
${seed}

* supplies and references
vvdd vdd 0 ${vdd}
vvss vss 0 0
vvref vref_source 0 0.65
rvref vref_source vref 100
vvpre vpre_source 0 0.15
rvpre vpre_source vpre 100

* no input current, only the source's capacitance
cin iin vss 0.5p

* the oscillator with the comparator's trip replaced by requests
xbias vdd vss vbn vbp vth lenif_bias
xintegrator vdd vss vbn vbp vref iin vint lenif_integrator
xcomparator vdd vss vbn vbp vint vth trip lenif_comp
xphase vdd vss vbn vbp fire ph1 ph1_b ph2 ph2_b pulse lenif_phase
vcharge iin packet_iin 0
xpacket vss vref vpre packet_iin ph1 ph1_b ph2 ph2_b lenif_packet

* wire loads of lenif_top
cwire_vbn vbn vss 20f
cwire_vbp vbp vss 20f
cwire_vth vth vss 15f
cwire_iin iin vss 15f
cwire_vint vint vss 15f
cwire_trip trip vss 10f
cwire_ph1 ph1 vss 15f
cwire_ph1_b ph1_b vss 15f
cwire_ph2 ph2 vss 15f
cwire_ph2_b ph2_b vss 15f
cwire_pulse pulse vss 10f
cpulse pulse vss 20f

* requests with the comparator's drive, 100 ns long
vrequest request vss pwl(${requests})
rrequest request fire 10k
cwire_fire fire vss 10f

* each packet lifts vint by about 62 mV, so it starts low enough to stay in range
.ic v(vint)=0.7 v(iin)=0.65

.control
set wr_singlescale
set wr_vecnames
save vcharge#branch xpacket.cp ph1 ph2 vint iin vref vdd
tran ${step} ${stop} 0 ${max_step}
rusage everything
let charge = vcharge#branch
wrdata ${record} charge xpacket.cp ph1 ph2 vint iin vref vdd
.endc
.end
