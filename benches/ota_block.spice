lenif integrator block

.include spice/lenif_integrator.spice

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}

* bias cell with its threshold load
xbias vddb 0 vbn vbp vth lenif_bias
cvth vth 0 20f

vref vref0 0 dc 0.65
rref vref0 vref 100

* integrator with its loads
xint vdd 0 vbn vbp vref iin vint lenif_integrator
csource iin 0 0.5p
ccomp vint 0 20f
iin 0 iin dc 1u

* dc path sets vint near vth
lhold vint hold 1e9
vhold hold iin dc 0.25

* packet dump from cp precharged to vpre
cp cp 0 1p
xdump iin gate cp 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
vgate gate0 0 pulse(0 {vdd} 100n 2n 2n 200n 10u)
rgate gate0 gate 1k
* cp is precharged through 1 GOhm rather than by .ic, which stalls the transient in
* its first steps. The dump switch's leakage moves cp's start, so it is measured.
vpre pre 0 dc 0.15
rpre pre cp 1e9

* open-loop copy with its output held
* It gets its own bias and inputs: sharing them with the closed loop stalls the
* transient at the dump edge.
xbias_open vdda 0 vbn_open vbp_open vth_open lenif_bias
cvth_open vth_open 0 20f
xopen vdda 0 vbn_open vbp_open vin vneg vout lenif_ota
vin vin 0 dc 0.65 ac 1
vneg vneg 0 dc 0.65
* 1 Ohm in series with the held output, because the bare source stalled the
* transient at tt on the drawn OTA with a timestep too small at its branch
vout vout_source 0 dc 0.9 ac 0
rout vout_source vout 1

.save i(vin) v(iin) v(vref) v(vint) v(cp) v(xint.xota.tail) i(vdd) i(vout)

.control
op
let iq_ua = -i(vdd) * 1e6
let vint_v = v(vint)
echo "iq_ua = $&iq_ua"
echo "vint_v = $&vint_v"

ac dec 20 10 1g
let gm = mag(i(vout))
meas ac gm_low find gm at=100 > /dev/null
let gm_us = gm_low * 1e6
echo "gm_us = $&gm_us"
set gm_value = $&gm_low
alter @vin[acmag] = 0
alter @vout[acmag] = 1
ac dec 20 10 1g
let gout = mag(i(vout))
meas ac gout_low find gout at=100 > /dev/null
let gain_db = 20 * log10($gm_value / gout_low)
echo "gain_db = $&gain_db"

* loop gain broken at the output: held-output Gm into the output admittance,
* the 1.05 pF at vint and Cint in series with the virtual ground's capacitance
let s = 2 * pi * frequency * j(1)
let gm_s = ac1.vout#branch
let c_gate = -imag(ac1.vin#branch) / (2 * pi * frequency)
let c_int = 8.01p
let c_off = 0.52p + c_gate
let c_on = c_off + 1p
let y_out = -i(vout) + s * 1.05p
let loop_off = gm_s / (y_out + s * c_int * c_off / (c_int + c_off)) * c_int / (c_int + c_off)
let loop_on = gm_s / (y_out + s * c_int * c_on / (c_int + c_on)) * c_int / (c_int + c_on)
let mag_off = mag(loop_off)
let mag_on = mag(loop_on)
let phase_off = 180 / pi * cph(loop_off)
let phase_on = 180 / pi * cph(loop_on)
let cross_off = 0
let cross_on = 0
meas ac cross_off when mag_off=1 > /dev/null
meas ac cross_on when mag_on=1 > /dev/null
if cross_off = 0 or cross_on = 0
  echo "no loop crossover"
  quit 1
end
meas ac lag_off find phase_off at=cross_off > /dev/null
meas ac lag_on find phase_on at=cross_on > /dev/null
let pm_off_deg = 180 + lag_off
let pm_on_deg = 180 + lag_on
echo "pm_off_deg = $&pm_off_deg"
echo "pm_on_deg = $&pm_on_deg"

* The 1 GH inductor stalls the transient in its first steps, so it drops to 1 kH,
* whose 1 uA moves by under 1 pA over the run. A print step under 1 ns also stalls it.
alter lhold = 1e3

* At reltol 1e-5 the transient stalls at ss_cold with a timestep too small at vbn
* or at the held output, so it runs at 1e-4. The drawn OTA also stalled it at tt at
* the dump's falling edge, and its merged extraction at ff_hot or ss_cold, which
* abstol 1e-12 clears at every corner.
option reltol=1e-4 abstol=1e-12
tran 1n 600n 0 0.5n
let err = v(iin) - v(vref)
let dip = 999
let tsettle = 999
let tailext = 999
let err_before = 999
let dip_area = 999
let vint_before = 999
let vint_after = 999
let cp_before = 999
let cp_after = 999
meas tran err_before find err at=99n > /dev/null
meas tran vint_before find v(vint) at=99n > /dev/null
meas tran cp_before find v(cp) at=99n > /dev/null
let shift = err - err_before
let abserr = abs(shift)
meas tran dip min shift from=100n to=350n > /dev/null
meas tran tsettle when abserr=1m fall=last > /dev/null
meas tran tailext min v(xint.xota.tail) from=100n to=350n > /dev/null
meas tran dip_area integ shift from=100n to=590n > /dev/null
meas tran vint_after find v(vint) at=590n > /dev/null
meas tran cp_after find v(cp) at=590n > /dev/null
if dip > 1 or tsettle > 1 or tailext > 1 or err_before > 1 or dip_area > 1 or vint_after > 1.8 or cp_before > 1 or cp_after > 1
  echo "a transient measure failed"
  quit 1
end
let dip_mv = dip * 1e3
let settle_ns = (tsettle - 100n) * 1e9
echo "dip_mv = $&dip_mv"
echo "settle_ns = $&settle_ns"
echo "tail_v = $&tailext"

* charge the output returned: Cp's share through Cint plus the 1.05 pF at vint
let returned = 1p * (cp_after - cp_before) + 1.05p * (vint_after - vint_before)
let gm_eff_ratio = returned / (-dip_area * $gm_value)
echo "gm_eff_ratio = $&gm_eff_ratio"

rusage everything
quit 0
.endc

.end
