lenif start-up, bias current after 10 us and 1 ms supply ramps from 0 V

.include spice/lenif_integrator.spice
.include spice/lenif_comp.spice
.include spice/lenif_top.spice

.param ramp = 10u

* Integrate with Gear: trapezoidal integration leaves a ringing from step to
* step of nearly 1% of ibias on the unit copy's drain current, which never damps.
.option method=gear

vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vground vss 0 0

* references follow the supply up to their values, through their source resistance
bref vref_ideal vss v = min(v(vdd), 0.65)
rref vref_ideal vref 100
bpre vpre_ideal vss v = min(v(vdd), 0.15)
rpre vpre_ideal vpre 100

* input model at 0 A
vset iset vss 0
bin vss iin i = v(iset) * (1 + (0.65 - v(iin)) / 10)
cin iin vss 0.5p

xdut vdd vss vref vpre iin pulse lenif_top

* counter input and its wire
cpulse pulse vss 20f

* unit copy of vbn, a bench load like the blocks' own mirrors
xcopy copy xdut.vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
vcopy vdd copy 0

.control
save vdd vcopy#branch

tran 50n 60u 0 50n
if time[length(time) - 1] < 59.999u
  echo "startup: the 10 us ramp stopped early"
  quit 1
end

* the bias diode carries four units, so ibias is the branch current
let ibias = 4 * i(vcopy)
set wr_singlescale
set wr_vecnames
wrdata startup_fast.txt vdd ibias

alterparam ramp = 1m
reset
tran 200n 1.05m 0 200n
if time[length(time) - 1] < 1.04999m
  echo "startup: the 1 ms ramp stopped early"
  quit 1
end
let ibias = 4 * i(vcopy)
wrdata startup_slow.txt vdd ibias
.endc
.end
