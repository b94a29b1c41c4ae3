Lenif phase generator with its packet, held and single requests

* supplies
vdut vdd 0 {vdd}
vground vss 0 0
vhalf half 0 {vdd / 2}

* bias
xbias vdd_bias vss vbn vbp vth lenif_bias
vbias_supply vdd_bias 0 {vdd}
cvth vth vss 20f

* request: idle after a started cycle, held from 1 us to 4 us, two single requests, then 2 MHz
* The second single request rises over 100 ns, as a slow comparator edge would, to stress the hand-off.
vrequest request 0 pwl(0 0 1u 0 1.005u {vdd} 4u {vdd} 4.005u 0 5u 0 5.005u {vdd} 5.1u {vdd} 5.105u 0
+ 6u 0 6.1u {vdd} 6.2u {vdd} 6.205u 0
+ 7u 0 7.005u {vdd} 7.1u {vdd} 7.105u 0 7.5u 0 7.505u {vdd} 7.6u {vdd} 7.605u 0
+ 8u 0 8.005u {vdd} 8.1u {vdd} 8.105u 0 8.5u 0 8.505u {vdd} 8.6u {vdd} 8.605u 0
+ 9u 0 9.005u {vdd} 9.1u {vdd} 9.105u 0 9.5u 0 9.505u {vdd} 9.6u {vdd} 9.605u 0)
rrequest request fire 10k

xphase vdd vss vbn vbp fire ph1 ph1_b ph2 ph2_b pulse lenif_phase
cpulse pulse vss 50f

* virtual ground and references
viin iin_source 0 0.65
riin iin_source iin 100
ciin iin vss 0.65p
vvref vref_source 0 0.65
rvref vref_source vref 100
vvpre vpre_source 0 0.15
rvpre vpre_source vpre 100
xpacket vss vref vpre iin ph1 ph1_b ph2 ph2_b lenif_packet

* the latch starts inside a cycle, so the first ph1 rise gives the recovery time
.ic v(xphase.run_b)=0

.save v(fire) v(ph1) v(ph2) v(half) v(vbn) i(viin) i(vdut)
.tran 0.2n 10u 0 1n

.control
rusage everything
run
let level = v(half)[0]

* a failed measure leaves its sentinel value; measures write to /dev/null so that only
* the named figures reach the log, and a failure is still reported
let raw_recover = -1
let raw_start = -1
let raw_rise2 = -1
let raw_fall2 = -1
let raw_rise1 = -1
let raw_next = -1
let raw_last = -1
let raw_supply = 1
let raw_delivered = 1
let raw_single = 1
let raw_slow_start = -1
let raw_slow_last = -1
let raw_slow_supply = 1
let raw_vbn_swing = -1

meas tran raw_recover when v(ph1)=level rise=1 > /dev/null

* held request, one cycle from a ph1 fall after lock
meas tran raw_start when v(ph1)=level fall=1 td=1.6u > /dev/null
meas tran raw_rise2 when v(ph2)=level rise=1 td=$&raw_start > /dev/null
meas tran raw_fall2 when v(ph2)=level fall=1 td=$&raw_rise2 > /dev/null
meas tran raw_rise1 when v(ph1)=level rise=1 td=$&raw_fall2 > /dev/null
meas tran raw_next when v(ph1)=level fall=1 td=$&raw_rise1 > /dev/null
meas tran raw_last when v(ph1)=level fall=4 td=$&raw_rise1 > /dev/null
meas tran raw_supply avg i(vdut) from=$&raw_start to=$&raw_last > /dev/null
meas tran raw_delivered integ i(viin) from=$&raw_start to=$&raw_next > /dev/null

* single request at 5 us
meas tran raw_single integ i(viin) from=4.8u to=5.9u > /dev/null

* 2 MHz requests, four whole periods
meas tran raw_slow_start when v(ph1)=level fall=1 td=7.4u > /dev/null
meas tran raw_slow_last when v(ph1)=level fall=5 td=7.4u > /dev/null
meas tran raw_slow_supply avg i(vdut) from=$&raw_slow_start to=$&raw_slow_last > /dev/null
meas tran raw_vbn_swing pp v(vbn) from=$&raw_slow_start to=$&raw_slow_last > /dev/null

if raw_recover < 0 | raw_start < 0 | raw_rise2 < 0 | raw_fall2 < 0 | raw_rise1 < 0 | raw_next < 0 | raw_last < 0 | raw_supply > 0 | raw_delivered > 0 | raw_single > 0 | raw_slow_start < 0 | raw_slow_last < 0 | raw_slow_supply > 0 | raw_vbn_swing < 0
  echo "phase_block: a measure failed"
  quit 1
end

* trip to dump for each request that finds the generator ready
compose request_starts values 4.9u 5.9u 6.9u 7.4u 7.9u 8.4u 8.9u 9.4u
let trip_to_dump_s = 0
let request = 0
while request < length(request_starts)
  let from = request_starts[request]
  let raw_trip = -1
  let raw_dump = -1
  meas tran raw_trip when v(fire)=level rise=1 td=$&from > /dev/null
  if raw_trip < 0
    echo "phase_block: no request edge after $&from s"
    quit 1
  end
  meas tran raw_dump when v(ph2)=level rise=1 td=$&raw_trip > /dev/null
  if raw_dump < 0
    echo "phase_block: no dump after the request at $&raw_trip s"
    quit 1
  end
  if raw_dump - raw_trip > trip_to_dump_s
    let trip_to_dump_s = raw_dump - raw_trip
  end
  let request = request + 1
end

let recover_ns = raw_recover * 1e9
let gap1_ns = (raw_rise2 - raw_start) * 1e9
let dump_ns = (raw_fall2 - raw_rise2) * 1e9
let gap2_ns = (raw_rise1 - raw_fall2) * 1e9
let holdoff_ns = (raw_next - raw_rise1) * 1e9
let busy_ns = (raw_next - raw_start) * 1e9
let held_rate_mhz = 4e-6 / (raw_last - raw_start)
let charge_pc = -raw_delivered * 1e12
let charge_single_pc = -raw_single * 1e12
let idd_ua = -raw_supply * 1e6
let slow_rate_mhz = 4e-6 / (raw_slow_last - raw_slow_start)
let idd_2mhz_ua = -raw_slow_supply * 1e6
let trip_to_dump_ns = trip_to_dump_s * 1e9
let vbn_kick_mv = raw_vbn_swing * 1e3
echo "recover_ns = $&recover_ns"
echo "gap1_ns = $&gap1_ns"
echo "dump_ns = $&dump_ns"
echo "gap2_ns = $&gap2_ns"
echo "holdoff_ns = $&holdoff_ns"
echo "busy_ns = $&busy_ns"
echo "charge_pc = $&charge_pc"
echo "charge_single_pc = $&charge_single_pc"
echo "held_rate_mhz = $&held_rate_mhz"
echo "idd_ua = $&idd_ua"
echo "slow_rate_mhz = $&slow_rate_mhz"
echo "idd_2mhz_ua = $&idd_2mhz_ua"
echo "trip_to_dump_ns = $&trip_to_dump_ns"
echo "vbn_kick_mv = $&vbn_kick_mv"
rusage everything
quit 0
.endc

.end
