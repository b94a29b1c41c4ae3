Lenif integrator noise at the packet capacitor, corner ${corner}
.include "${header}"
.include "${netlist}"
.include "${root}/spice/lenif_integrator.spice"
.include "${root}/spice/lenif_comp.spice"

* KLU gives wrong .noise results in ngspice
.options sparse

* supplies and references through their source resistance
vsupply vdd 0 ${vdd}
vground vss 0 0
vref_source vref_ideal vss dc 0.65 ac 1
rref vref_ideal vref 100
vpre_source vpre_ideal vss 0.15
rpre vpre_ideal vpre 100

* input source, noiseless, with the bench source capacitance
iin vss iin dc ${current}
cin iin vss 0.5p

xbias vdd vss vbn vbp vth lenif_bias
xintegrator vdd vss vbn vbp vref iin vint lenif_integrator
xcomparator vdd vss vbn vbp vint vth fire lenif_comp
xpacket vss vref vpre iin ph1 ph1_b ph2 ph2_b lenif_packet

* wire loads of lenif_top
cwire_vbn vbn vss 20f
cwire_vbp vbp vss 20f
cwire_vth vth vss 15f
cwire_iin iin vss 15f
cwire_vint vint vss 15f
cwire_fire fire vss 10f
cwire_ph1 ph1 vss 15f
cwire_ph1_b ph1_b vss 15f
cwire_ph2 ph2 vss 15f
cwire_ph2_b ph2_b vss 15f

* phase generator input on fire
xloadn load fire vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
xloadp load fire vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1

* phases held at their levels through the driver resistance, precharge first
vph1 ph1_drive vss ${vdd}
vph1_b ph1_b_drive vss 0
vph2 ph2_drive vss 0
vph2_b ph2_b_drive vss ${vdd}
rph1 ph1_drive ph1 1k
rph1_b ph1_b_drive ph1_b 1k
rph2 ph2_drive ph2 1k
rph2_b ph2_b_drive ph2_b 1k

* The inductor closes the loop at DC with vint ${hold} V above the virtual ground.
* At 1e12 H it stops shunting Cint above 0.1 Hz, below the band of every noise run.
lhold vint hold 1e12
vhold hold iin dc ${hold}

.control
set wr_singlescale
set wr_vecnames

* between packets, precharge closed
op
let vint_v = v(vint)
let cp_v = v(xpacket.cp)
echo "between_vint_v = $$&vint_v"
echo "between_cp_v = $$&cp_v"
noise v(vint) vref_source dec ${points} ${start} ${stop}
let total = onoise_total
echo "vint_between_v = $$&total"
setplot previous
wrdata vint_between.txt onoise_spectrum
destroy all
noise v(xpacket.cp) vref_source dec ${points} ${start} ${stop}
let total = onoise_total
echo "cp_precharge_v = $$&total"
setplot previous
wrdata cp_precharge.txt onoise_spectrum
destroy all

* dump closed, precharge open
alter vph1 dc = 0
alter vph1_b dc = ${vdd}
alter vph2 dc = ${vdd}
alter vph2_b dc = 0
op
let iin_v = v(iin)
let cp_v = v(xpacket.cp)
echo "dump_iin_v = $$&iin_v"
echo "dump_cp_v = $$&cp_v"
noise v(xpacket.cp) vref_source dec ${points} ${start} ${stop}
let total = onoise_total
echo "cp_dump_v = $$&total"
setplot previous
wrdata cp_dump.txt onoise_spectrum
destroy all
noise v(iin) vref_source dec ${points} ${start} ${stop}
let total = onoise_total
echo "iin_dump_v = $$&total"
setplot previous
wrdata iin_dump.txt onoise_spectrum
destroy all

rusage everything
quit 0
.endc
.end
