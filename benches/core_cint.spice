lenif core, Cint and its load from an AC measure

* Cint between its plates, vint held
xcint 0 iin vint lenif_cint
vplate_top iin 0 dc 0.65 ac 1
vplate_bottom vint 0 dc 0.9

* load from vint to vss, iin held
xload 0 iin_held vint_driven lenif_cint
vheld iin_held 0 dc 0.65
vdriven vint_driven 0 dc 0.9 ac 1

* the kit's eight units at the same corner
xunit1 top bottom sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
xunit2 top bottom sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
xunit3 top bottom sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
xunit4 top bottom sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
xunit5 top bottom sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
xunit6 top bottom sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
xunit7 top bottom sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
xunit8 top bottom sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
vunit_top top 0 dc 0.65 ac 1
vunit_bottom bottom 0 dc 0.9

.control
ac lin 1 100k 100k
let omega = 2 * pi * 100e3
let cint = abs(imag(i(vplate_bottom))) / omega
let ciin = abs(imag(i(vplate_top))) / omega - cint
let cvint = abs(imag(i(vdriven))) / omega - abs(imag(i(vheld))) / omega
let cunits = abs(imag(i(vunit_bottom))) / omega
if cint < 1e-12 or cunits < 1e-12 or cvint < 1e-13
  echo "no capacitance measured"
  quit 1
end
let cint_pf = 1e12 * cint
let cint_ratio = cint / cunits
let units_pf = 1e12 * cunits
let iin_vss_ff = 1e15 * ciin
let load_pf = 1e12 * cvint
echo "cint_pf = $&cint_pf"
echo "units_pf = $&units_pf"
echo "cint_ratio = $&cint_ratio"
echo "iin_vss_ff = $&iin_vss_ff"
echo "load_pf = $&load_pf"
quit 0
.endc
.end
