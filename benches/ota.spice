lenif integrator loop gain, broken at the OTA output, packet capacitor on and off

.include spice/lenif_comp.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* references through their source resistance
vref_source vref_ideal vss 0.65
rref vref_ideal vref 100
vpre_source vpre_ideal vss 0.15
rpre vpre_ideal vpre 100

* input source model, 0 A at DC
vset iset vss 0
bin vss iin i = v(iset) * (1 + (0.65 - v(iin)) / 10)
cin iin vss 0.5p

xbias vdd vss vbn vbp vth lenif_bias
xota vdd vss vbn vbp vref iin ota_out lenif_ota
xcint vss iin vint lenif_cint
xcomparator vdd vss vbn vbp vint vth fire lenif_comp
xpacket vss vref vpre iin ph1 ph1_b ph2 ph2_b lenif_packet

* break at the OTA output: voltage injection in series, current injection into vint
vinject vint ota_out dc 0 ac 1
iinject vss vint dc 0 ac 0

* wire loads of lenif_integrator and lenif_top
cwire_iin_integrator iin vss 20f
cwire_vint_integrator vint vss 30f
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

* packet phases, dump first
vph1 ph1_drive vss 0
vph1_b ph1_b_drive vss {vdd}
vph2 ph2_drive vss {vdd}
vph2_b ph2_b_drive vss 0
rph1 ph1_drive ph1 1k
rph1_b ph1_b_drive ph1_b 1k
rph2 ph2_drive ph2 1k
rph2_b ph2_b_drive ph2_b 1k

* dc loop from vint to iin
* The offset holds vint 30 mV above vth, inside its swing between packets, so
* that the comparator sits released and not at its trip point.
lhold vint hold 1e9
ehold hold offset vth vref 1
voffset offset iin 30m

.save vdd vint ota_out vinject#branch

.control
* dump state
op
let supply = v(vdd)
set supply = $&supply
let vint_on = v(vint)
set point_on = "$curplot"

* tv is minus the OTA side over the vint side. In the current run 1 A enters
* vint and i(vinject) flows from vint into the OTA output, so the OTA delivers
* -i(vinject), the load takes 1 - i(vinject), and ti is minus their ratio.
ac dec 40 1k 1g
let tv = -v(ota_out) / v(vint)
set voltage_on = "$curplot"
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 1k 1g
let ti = vinject#branch / (1 - vinject#branch)
let tvr = real({$voltage_on}.tv)
let tvi = imag({$voltage_on}.tv)
let tir = real(ti)
let tii = imag(ti)
set wr_singlescale
set wr_vecnames
wrdata ota_on.txt tvr tvi tir tii

* precharge state
alter @vph1[dc] = $supply
alter @vph1_b[dc] = 0
alter @vph2[dc] = 0
alter @vph2_b[dc] = $supply
alter @vinject[acmag] = 1
alter @iinject[acmag] = 0
op
let vint_off = v(vint)
let vint_on = {$point_on}.vint_on
wrdata ota_op.txt vint_on vint_off

ac dec 40 1k 1g
let tv = -v(ota_out) / v(vint)
set voltage_off = "$curplot"
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 1k 1g
let ti = vinject#branch / (1 - vinject#branch)
let tvr = real({$voltage_off}.tv)
let tvi = imag({$voltage_off}.tv)
let tir = real(ti)
let tii = imag(ti)
wrdata ota_off.txt tvr tvi tir tii
.endc
.end
