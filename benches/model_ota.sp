Lenif model, OTA transconductance, gain and leakage at the virtual ground at corner ${corner}
.include "${header}"
.include "${netlist}"
.include "${root}/spice/lenif_integrator.spice"
${seed}

vvdd vdd 0 ${vdd}
vvdd_leak vdd_leak 0 ${vdd}
vvss vss 0 0

* open-loop OTA with its output held, for Gm and output conductance
xbias vdd vss vbn vbp vth lenif_bias
cwire_vth vth vss 20f
xota vdd vss vbn vbp vin vneg vout lenif_ota
vin vin vss dc 0.65 ac 1
vneg vneg vss dc 0.65
vout vout_source vss dc 0.9 ac 0
rout vout_source vout 1

* idle oscillator with the virtual ground held, for the current that enters it without input
xbias_leak vdd_leak vss vbn_leak vbp_leak vth_leak lenif_bias
cwire_vth_leak vth_leak vss 20f
xintegrator vdd_leak vss vbn_leak vbp_leak vref iin vint lenif_integrator
vhold iin_source vss 0.65
rhold iin_source iin 100
vvint vint_source vss 0.9
rvint vint_source vint 1k
vvref vref_source vss 0.65
rvref vref_source vref 100
vvpre vpre_source vss 0.15
rvpre vpre_source vpre 100
vph1 ph1 vss ${vdd}
vph1_b ph1_b vss 0
vph2 ph2 vss 0
vph2_b ph2_b vss ${vdd}
xpacket vss vref vpre iin ph1 ph1_b ph2 ph2_b lenif_packet

.control
set wr_singlescale
set wr_vecnames
op
let leakage = i(vhold)
wrdata ${record_op} leakage

ac dec 10 10 1k
let gm = mag(i(vout))
alter @vin[acmag] = 0
alter @vout[acmag] = 1
ac dec 10 10 1k
let gout = mag(i(vout))
let gm = ac1.gm
wrdata ${record_ac} gm gout
rusage everything
.endc
.end
