Lenif model, busy time and comparator delay at corner ${corner}
.include "${header}"
.include "${netlist}"
.include "${root}/spice/lenif_comp.spice"
${seed}

vvdd vdd 0 ${vdd}
vvss vss 0 0

* phase generator on a held request, its packet on a held virtual ground
xbias_phase vdd vss vbn_phase vbp_phase vth_phase lenif_bias
cwire_vth_phase vth_phase vss 20f
vrequest request vss pwl(0 0 0.2u 0 0.205u ${vdd})
rrequest request fire 10k
cwire_fire fire vss 10f
xphase vdd vss vbn_phase vbp_phase fire ph1 ph1_b ph2 ph2_b pulse lenif_phase
cpulse pulse vss 30f
viin iin_source vss 0.65
riin iin_source iin 100
ciin iin vss 0.65p
vvref vref_source vss 0.65
rvref vref_source vref 100
vvpre vpre_source vss 0.15
rvpre vpre_source vpre 100
xpacket vss vref vpre iin ph1 ph1_b ph2 ph2_b lenif_packet
cwire_ph1 ph1 vss 15f
cwire_ph1_b ph1_b vss 15f
cwire_ph2 ph2 vss 15f
cwire_ph2_b ph2_b vss 15f

* comparator on vint falling at the 1 uA slope of Cint, from the integrator's output resistance
xbias_comp vdd vss vbn vbp vth lenif_bias
cwire_vth vth vss 15f
vramp ramp vss pwl(0 ${ramp_high} 0.5u ${ramp_high} ${ramp_end} ${ramp_low})
rramp ramp vint 10k
cwire_vint vint vss 30f
xcomparator vdd vss vbn vbp vint vth trip lenif_comp
xload_n load trip vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
xload_p load trip vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
cwire_trip trip vss 10f

.control
set wr_singlescale
set wr_vecnames
save ph1 ph2 vint vth trip vdd
tran ${step} ${stop} 0 ${max_step}
rusage everything
wrdata ${record} ph1 ph2 vint vth trip vdd
.endc
.end
