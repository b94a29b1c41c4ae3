Lenif phase generator with its packet, held and single requests

* supplies
vdut vdd 0 {vdd}
vreference reference_supply 0 {vdd}
vground vss 0 0
vhalf half 0 {vdd / 2}

* bias references
ibias_n reference_supply vbn 0.2u
xreference_n vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=4
ibias_p vbp vss 0.2u
xreference_p vbp vbp reference_supply reference_supply sky130_fd_pr__pfet_01v8 W=8 L=2 nf=4

* request: idle after a started cycle, held from 1 us to 4 us, then two single requests
vrequest request 0 pwl(0 0 1u 0 1.005u {vdd} 4u {vdd} 4.005u 0 5u 0 5.005u {vdd} 5.1u {vdd} 5.105u 0
+ 6.5u 0 6.505u {vdd} 6.6u {vdd} 6.605u 0)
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

.save v(ph1) v(ph2) v(half) i(viin) i(vdut)
.tran 0.2n 7.5u 0 1n

.control
rusage everything
run
let level = v(half)[0]

* a failed measure leaves its sentinel value
let recover = -1
let start = -1
let rise2 = -1
let fall2 = -1
let rise1 = -1
let next = -1
let last = -1
let supply = 1
let delivered = 1
let single = 1

meas tran recover when v(ph1)=level rise=1

* held request, one cycle from a ph1 fall after lock
meas tran start when v(ph1)=level fall=1 td=1.6u
meas tran rise2 when v(ph2)=level rise=1 td=$&start
meas tran fall2 when v(ph2)=level fall=1 td=$&rise2
meas tran rise1 when v(ph1)=level rise=1 td=$&fall2
meas tran next when v(ph1)=level fall=1 td=$&rise1
meas tran last when v(ph1)=level fall=4 td=$&rise1
meas tran supply avg i(vdut) from=$&start to=$&last
meas tran delivered integ i(viin) from=$&start to=$&next

* single request at 5 us
meas tran single integ i(viin) from=4.8u to=6.4u

if recover < 0 | start < 0 | rise2 < 0 | fall2 < 0 | rise1 < 0 | next < 0 | last < 0 | supply > 0 | delivered > 0 | single > 0
  echo "phase_block: a measure failed"
  quit 1
end

let recover_ns = recover * 1e9
let gap1_ns = (rise2 - start) * 1e9
let dump_ns = (fall2 - rise2) * 1e9
let gap2_ns = (rise1 - fall2) * 1e9
let holdoff_ns = (next - rise1) * 1e9
let busy_ns = (next - start) * 1e9
let charge_pc = -delivered * 1e12
let charge_single_pc = -single * 1e12
let idd_ua = -supply * 1e6
echo "recover_ns = $&recover_ns"
echo "gap1_ns = $&gap1_ns"
echo "dump_ns = $&dump_ns"
echo "gap2_ns = $&gap2_ns"
echo "holdoff_ns = $&holdoff_ns"
echo "busy_ns = $&busy_ns"
echo "charge_pc = $&charge_pc"
echo "charge_single_pc = $&charge_single_pc"
echo "idd_ua = $&idd_ua"
rusage everything
quit 0
.endc

.end
