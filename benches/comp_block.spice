lenif comparator block

.include spice/lenif_comp.spice

.param sweep = 1
.param low_end = 0.86
.param span = 0.08
.param trip_low = 0.895
.param trip_high = 0.9

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* bias references
ibn vddb vbn dc 0.2u
xrefn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=4
ibp vbp 0 dc 0.2u
xrefp vbp vbp vddb vddb sky130_fd_pr__pfet_01v8 W=8 L=2 nf=4

* threshold from a high impedance generator
vth0 vth0 0 dc 0.9
rth vth0 vth 100k
cth vth 0 50f

* vint from the integrator output with its load
* The step source adds to the triangle, and each run zeroes the other by sweep.
* The triangle spans 40 mV either side of vth, as the input pair's offset reaches 20 mV under mismatch.
vtriangle drive_triangle 0 pwl(0 {low_end} 10u {low_end} 210u {low_end + span * sweep} 410u {low_end})
vsteps drive drive_triangle pwl(0 0 2u {(1 - sweep) * (trip_low + 1m - low_end)}
+ 6u {(1 - sweep) * (trip_low + 1m - low_end)} 6.002u {(1 - sweep) * (trip_high + 5m - low_end)}
+ 12u {(1 - sweep) * (trip_high + 5m - low_end)} 14u {(1 - sweep) * (trip_high - 1m - low_end)}
+ 18u {(1 - sweep) * (trip_high - 1m - low_end)} 18.002u {(1 - sweep) * (trip_low - 5m - low_end)})
rint drive vint 10k
cint vint 0 1p

xcomp vdd 0 vbn vbp vint vth fire lenif_comp

* phase generator input
xloadn load fire 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
xloadp load fire vddb vddb sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
cwire_fire fire 0 10f

* fire high at the start, as vint starts below both trips
.ic v(xcomp.drain_int)=1.7 v(xcomp.drain_th)=1.0

.save v(vdd) v(vint) v(fire) i(vdd)

.control
let missing = 1e99

* trip points on a slow triangle
tran 10n 410u 0 0.4u
let vmid = v(vdd)[0] / 2
let trip_low_v = missing
let trip_high_v = missing
meas tran trip_high_v find v(vint) when v(fire)=$&vmid fall=1 > /dev/null
meas tran trip_low_v find v(vint) when v(fire)=$&vmid rise=1 from=210u > /dev/null
if trip_high_v = missing or trip_low_v = missing
  echo "no trip on the triangle"
  quit 1
end

* edges on the slow ramp, 2 without chatter
let above = v(fire) gt vmid
let last = length(above) - 1
let flips = abs(above[1,$&last] - above[0,$&last - 1])
let triangle_edges = mean(flips) * length(flips)
let hysteresis_mv = 1000 * (trip_high_v - trip_low_v)
echo "trip_low_v = $&trip_low_v"
echo "trip_high_v = $&trip_high_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "triangle_edges = $&triangle_edges"

* 5 mV overdrive steps from inside the band
alterparam sweep = 0
alterparam trip_low = $&trip_low_v
alterparam trip_high = $&trip_high_v
reset
tran 0.1n 24u 0 2n
let vmid = v(vdd)[0] / 2
let release_s = missing
let fire_s = missing
let idd_a = missing
let idd_fire_a = missing
meas tran release_s trig at=6.001u targ v(fire) val=$&vmid fall=1 > /dev/null
meas tran fire_s trig at=18.001u targ v(fire) val=$&vmid rise=1 > /dev/null
meas tran idd_a avg i(vdd) from=9u to=12u > /dev/null
meas tran idd_fire_a avg i(vdd) from=3u to=6u > /dev/null
if release_s = missing or fire_s = missing or idd_a = missing or idd_fire_a = missing
  echo "no output edge on a step"
  quit 1
end
if release_s <= 0 or fire_s <= 0
  echo "fire moved before its step"
  quit 1
end

* 10% to 90% edges into the phase generator
let low_rail = 0.1 * v(vdd)[0]
let high_rail = 0.9 * v(vdd)[0]
let fall_s = missing
let rise_s = missing
meas tran fall_s trig v(fire) val=$&high_rail fall=1 td=6.001u targ v(fire) val=$&low_rail fall=1 td=6.001u > /dev/null
meas tran rise_s trig v(fire) val=$&low_rail rise=1 td=18.001u targ v(fire) val=$&high_rail rise=1 td=18.001u > /dev/null
if fall_s = missing or rise_s = missing
  echo "no whole output edge on a step"
  quit 1
end
let fire_edge_ns = 1e9 * fall_s
if rise_s > fall_s
  let fire_edge_ns = 1e9 * rise_s
end

let release_delay_ns = 1e9 * release_s
let fire_delay_ns = 1e9 * fire_s
let idd_ua = -1e6 * idd_a
let idd_fire_ua = -1e6 * idd_fire_a
echo "release_delay_ns = $&release_delay_ns"
echo "fire_delay_ns = $&fire_delay_ns"
echo "fire_edge_ns = $&fire_edge_ns"
echo "idd_ua = $&idd_ua"
echo "idd_fire_ua = $&idd_fire_ua"
quit 0
.endc
.end
