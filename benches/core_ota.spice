lenif core, drawn OTA transconductance and DC gain with its output held

.include build/xschem/lenif_bias.spice

vsupply vdd 0 {vdd}

* bias cell with its threshold load
xbias vdd 0 vbn vbp vth lenif_bias
cvth vth 0 20f

* inputs through the reference's and the source's resistance
vref_source vref_drive 0 dc 0.65 ac 1
rref vref_drive vref 100
viin_source iin_drive 0 dc 0.65
riin iin_drive iin 100

xota vdd 0 vbn vbp vref iin vout lenif_ota

* output held at the comparator's threshold, its current read here
vout vout 0 dc 0.9 ac 0

.control
op
let iq_ua = -i(vsupply) * 1e6
echo "iq_ua = $&iq_ua"

ac dec 10 10 1meg
let gm = mag(i(vout))
let gm_low = 0
meas ac gm_low find gm at=100 > /dev/null
if gm_low < 1e-6
  echo "no transconductance measured"
  quit 1
end
let gm_us = gm_low * 1e6
echo "gm_us = $&gm_us"
set gm_value = $&gm_low

* output conductance with the inputs at rest
alter @vref_source[acmag] = 0
alter @vout[acmag] = 1
ac dec 10 10 1meg
let gout = mag(i(vout))
let gout_low = 0
meas ac gout_low find gout at=100 > /dev/null
if gout_low <= 0
  echo "no output conductance measured"
  quit 1
end
let gain_db = 20 * log10($gm_value / gout_low)
echo "gain_db = $&gain_db"
quit 0
.endc
.end
