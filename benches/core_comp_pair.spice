lenif core, comparator input pair balance on the stage's diode loads

vsupply vdd 0 {vdd}

* tail as in the comparator stage, 0.65 uA
ibn vdd vbn dc 0.2u
xreference vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=4
xtail tail vbn 0 0 sky130_fd_pr__nfet_01v8 W=26 L=2 nf=13

* inputs through the integrator's and the bias's source resistance
vint_source vint_drive 0 dc 0.9 ac 0
rint vint_drive vint 10k
vth_source vth_drive 0 dc 0.9
rth vth_drive vth 100k

xpair vint vth drain_int drain_th tail 0 lenif_comp_pair

* diode loads of the stage, each through its own ammeter
vsense_int load_int drain_int 0
xload_int load_int load_int vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.4 nf=6
vsense_th load_th drain_th 0
xload_th load_th load_th vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.4 nf=6

* drain capacitance probes, one at a time
iprobe_int 0 drain_int dc 0 ac 1
iprobe_th 0 drain_th dc 0 ac 0

.control
let missing = 1e99

* current balance at equal inputs
op
let current_int = i(vsense_int)
let current_th = i(vsense_th)
if current_int < 0.1e-6 or current_th < 0.1e-6
  echo "pair carries no current"
  quit 1
end
let balance_signed_pct = 200 * (current_int - current_th) / (current_int + current_th)
let balance_pct = abs(balance_signed_pct)
let tail_ua = 1e6 * (current_int + current_th)
echo "tail_ua = $&tail_ua"
echo "balance_pct = $&balance_pct"
echo "balance_signed_pct = $&balance_signed_pct"

* input offset: vint where the drains cross
dc vint_source 0.88 0.92 0.1m
let offset_v = missing
meas dc offset_v find v(vint) when v(drain_int)=v(drain_th) > /dev/null
if offset_v = missing
  echo "drains never cross"
  quit 1
end
let offset_signed_mv = 1000 * (offset_v - 0.9)
let offset_mv = abs(offset_signed_mv)
echo "offset_mv = $&offset_mv"
echo "offset_signed_mv = $&offset_signed_mv"

* node capacitance at each drain with the loads, at 10 MHz
ac lin 1 10meg 10meg
let drain_int_ff = 1e15 * imag(1 / v(drain_int)) / (2 * pi * 10e6)
if drain_int_ff < 1
  echo "no drain capacitance measured"
  quit 1
end
echo "drain_int_ff = $&drain_int_ff"
alter @iprobe_int[acmag] = 0
alter @iprobe_th[acmag] = 1
ac lin 1 10meg 10meg
let drain_th_ff = 1e15 * imag(1 / v(drain_th)) / (2 * pi * 10e6)
if drain_th_ff < 1
  echo "no drain capacitance measured"
  quit 1
end
echo "drain_th_ff = $&drain_th_ff"
quit 0
.endc
.end
