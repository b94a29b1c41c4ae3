Lenif res_high_po noise against 4kTR, corner ${corner}
.include "${header}"
.include "${netlist}"

.options sparse

* one 90 um unit of the bias resistor, fed by a noiseless current
ifeed vss top dc 1u ac 1
vground vss 0 0
xunit top vss vss sky130_fd_pr__res_high_po W=0.35 L=90 mult=1 m=1

.control
set wr_singlescale
set wr_vecnames
op
let resistance = v(top) / 1u
echo "resistance_ohm = $$&resistance"
destroy all
noise v(top) ifeed dec ${points} ${start} ${stop}
let total = onoise_total
echo "resistor_v = $$&total"
setplot previous
wrdata resistor.txt onoise_spectrum
destroy all
quit 0
.endc
.end
