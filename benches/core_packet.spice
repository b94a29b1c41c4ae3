lenif core, packet charge of the drawn packet cell against the kit's unit

.param gap = 20n
.param dump = 200n
.param period = 500n
.param first = 100n

vsupply vdd 0 {vdd}

* references through their source resistance
vref_source vref_ideal 0 0.65
rref vref_ideal vref 100
vpre_source vpre_ideal 0 0.15
rpre vpre_ideal vpre 100

* The integrator holds iin at vref. It is stood for by a 0.65 V source
* through 1 kOhm, whose current over one period is the packet charge.
vvirtual virtual 0 0.65
rvirtual virtual iin 1k

xpacket 0 vref vpre iin ph1 ph1_b ph2 ph2_b lenif_packet

* packet phases, 2 ns edges, through the drivers' resistance
vph1 ph1_drive 0 pulse(0 {vdd} {first + 2 * gap + dump} 2n 2n {period - 2 * gap - dump - 2n} {period})
vph1_b ph1_b_drive 0 pulse({vdd} 0 {first + 2 * gap + dump} 2n 2n {period - 2 * gap - dump - 2n} {period})
vph2 ph2_drive 0 pulse(0 {vdd} {first + gap} 2n 2n {dump - 2n} {period})
vph2_b ph2_b_drive 0 pulse({vdd} 0 {first + gap} 2n 2n {dump - 2n} {period})
rph1 ph1_drive ph1 1k
rph1_b ph1_b_drive ph1_b 1k
rph2 ph2_drive ph2 1k
rph2_b ph2_b_drive ph2_b 1k

* one kit unit stepped from vpre to vref in the last period
vunit unit_drive 0 pwl(0 0.15 1.7u 0.15 1.702u 0.65)
runit unit_drive unit 1k
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1

.control
tran 0.1n 2.2u 0 1n

* one whole period, starting between ph1 and ph2
let window_start = 1.61u
let window_stop = 2.11u
let charge = 0
let unit_charge = 0
meas tran charge integ i(vvirtual) from=$&window_start to=$&window_stop > /dev/null
meas tran unit_charge integ i(vunit) from=$&window_start to=$&window_stop > /dev/null
if abs(charge) < 1e-13 or abs(unit_charge) < 1e-13
  echo "no packet charge measured"
  quit 1
end

let packet_fc = -1e15 * charge
let unit_fc = -1e15 * unit_charge
let packet_ratio = charge / unit_charge
echo "packet_fc = $&packet_fc"
echo "unit_fc = $&unit_fc"
echo "packet_ratio = $&packet_ratio"
quit 0
.endc
.end
