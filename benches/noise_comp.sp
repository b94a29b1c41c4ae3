Lenif comparator input-referred noise just above its trip, corner ${corner}
.include "${header}"
.include "${netlist}"
.include "${root}/spice/lenif_comp.spice"

* KLU gives wrong .noise results in ngspice
.options sparse

vsupply vdd 0 ${vdd}
vground vss 0 0

* bias cell with the wire loads of lenif_top
xbias vdd vss vbn vbp vth lenif_bias
cwire_vbn vbn vss 20f
cwire_vbp vbp vss 20f
cwire_vth vth vss 15f

* vint from the integrator's output impedance and load. The resistor is noiseless,
* because the integrator's own noise at vint is taken from the integrator deck.
vdrive drive vss dc 1.1 ac 1
rdrive drive vint 10k noisy=0
cload vint vss 1p
cwire_vint vint vss 15f

xcomparator vdd vss vbn vbp vint vth fire lenif_comp

* phase generator input on fire
xloadn load fire vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
xloadp load fire vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
cwire_fire fire vss 10f

* just above the falling trip both states are stable, so each operating point
* is started in the one that waits for vint to fall
.nodeset v(fire)=0 v(xcomparator.xstage.decided)=0

.control
set wr_singlescale
set wr_vecnames
let half = ${vdd} / 2

* falling trip, swept down from the single state above both trips
op
let sweep_high = v(vth) + 20m
let sweep_low = v(vth) - 30m
set sweep_high = $$&sweep_high
set sweep_low = $$&sweep_low
destroy all
let trip_v = -1
dc vdrive $$sweep_high $$sweep_low -${sweep_step}
meas dc trip_v when v(fire)=$$&half rise=1 > /dev/null
if trip_v < 0
  echo "no falling trip in the sweep"
  quit 1
end
echo "trip_v = $$&trip_v"
let level = trip_v + ${above}
echo "level_v = $$&level"
set level_value = $$&level
destroy all
alter vdrive dc = $$level_value

op
let fire_v = v(fire)
let vth_v = v(vth)
echo "fire_v = $$&fire_v"
echo "vth_v = $$&vth_v"
if fire_v > half
  echo "the comparator did not start in the state above its trip"
  quit 1
end
destroy all

* first-stage output, still linear above the trip
ac dec ${points} ${start} ${stop}
let gain = mag((v(xcomparator.drain_int) - v(xcomparator.drain_th)) / v(vint))
wrdata gain.txt gain
destroy all
noise v(xcomparator.drain_int, xcomparator.drain_th) vdrive dec ${points} ${start} ${stop}
let total = onoise_total
echo "first_stage_v = $$&total"
setplot previous
wrdata first_stage.txt onoise_spectrum
destroy all

rusage everything
quit 0
.endc
.end
