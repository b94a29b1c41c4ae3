lenif bias block at its operating point

vsupply vdd 0 {vdd}
vground vss 0 0
vload vdd load 0
xbias load vss vbn vbp vth lenif_bias

* one unit copy of each output, as a block mirrors it
xsink copy vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
vcopy vdd copy 0
xsource source vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1
vsource source vss 0
cvth vth vss 20f

.control
tran 50n 40u 0 50n

* a failed measure leaves its sentinel, and an average over a window outside the run reads 0
let missing = 1e99
let supply = missing
let sink = missing
let source = missing
let threshold = missing
let gate = missing
meas tran supply avg i(vload) from=30u to=40u > /dev/null
meas tran sink avg i(vcopy) from=30u to=40u > /dev/null
meas tran source avg i(vsource) from=30u to=40u > /dev/null
meas tran threshold avg v(vth) from=30u to=40u > /dev/null
meas tran gate avg v(vbn) from=30u to=40u > /dev/null
if supply = missing or sink = missing or source = missing or threshold = missing or gate = missing
  echo "bias_block: a measure failed"
  quit 1
end
if supply = 0 or sink = 0 or source = 0 or threshold = 0 or gate = 0
  echo "bias_block: a measure averaged nothing"
  quit 1
end
let idd = supply * 1e6
let sink_na = sink * 1e9
let source_na = source * 1e9
echo "idd_ua = $&idd"
echo "unit_sink_na = $&sink_na"
echo "unit_source_na = $&source_na"
echo "vth_v = $&threshold"
echo "vbn_v = $&gate"
.endc
.end
