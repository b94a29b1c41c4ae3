Lenif decision bench, ${label} half at corner ${corner}
.include "${header}"
.include "${netlist}"
.include "${root}/spice/lenif_integrator.spice"
.include "${root}/spice/lenif_comp.spice"
.include "${root}/spice/lenif_top.spice"
${seed}

* against reltol 1e-5 a window gains or loses at most one packet, and every rise bit holds
.options reltol=1e-4

* supplies and references
vvdd vdd 0 ${vdd}
vvss vss 0 0
vvref vref_source 0 0.65
rvref vref_source vref 100
vvpre vpre_source 0 0.15
rvpre vpre_source vpre 100

* input current
* the source rises from 0 A once the operating point is solved, and its 10 V
* output voltage coefficient stands for a real current source
bin vss iin i = pwl(time, ${current}) * (1 + (0.65 - v(iin)) / 10)
cin iin vss 0.5p

xdut vdd vss vref vpre iin pulse lenif_top
cpulse pulse vss 20f

* clock and reset
* clk is a sine reference that the counter's input bridge squares at vdd/2,
* because each corner of a square clock costs the analog blocks about 18 timepoints
vclk clk_source vss sin(${threshold} ${threshold} ${clock} 0 0 0)
rclk clk_source clk 1k
cclk clk vss 5f

* rst_n falls after t = 0 because Icarus misses a reset that is already low when
* d_cosim starts it, which leaves the pulse toggle unknown until its first edge
vrst reset_source vss pwl(${reset})
rrst reset_source rst_n 1k
crst rst_n vss 5f

* counter
ainput [clk rst_n pulse] [clk_d rst_n_d pulse_d] input_buffer
awindow [${window_pins}] [${window_bits}] tie
acounter [clk_d rst_n_d pulse_d ${window_bits}] [${count_bits} rise_d valid_d] counter
aoutput [${count_bits} rise_d valid_d] [${count_nodes} rise valid] output_buffer

.model input_buffer adc_bridge in_low=${threshold} in_high=${threshold} rise_delay=0.1n fall_delay=0.1n
.model tie adc_bridge in_low=${threshold} in_high=${threshold}
.model counter d_cosim simulation="ivlng" sim_args=["${vvp}"] delay=0.4n
.model output_buffer dac_bridge out_low=0 out_high=${vdd} out_undef=${threshold} t_rise=2n t_fall=2n

* vint starts above vth at every corner
.ic v(xdut.vint)=1.05 v(iin)=0.65

.control
* ngspice cuts trtol to 1 in a deck with XSPICE devices, which doubles the
* timepoints of the analog blocks, so they are held to the usual 7
set xtrtol=7
set wr_singlescale
set wr_vecnames
save valid rise ${count_nodes}
tran ${step} ${stop} 0 ${max_step}
rusage everything
wrdata ${record} valid rise ${count_nodes}
.endc
.end
