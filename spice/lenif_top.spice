* lenif oscillator

.subckt lenif_top vdd vss vref vpre iin pulse
xbias vdd vss vbn vbp vth lenif_bias
xintegrator vdd vss vbn vbp vref iin vint lenif_integrator
xcomparator vdd vss vbn vbp vint vth fire lenif_comp
xphase vdd vss vbn vbp fire ph1 ph1_b ph2 ph2_b pulse lenif_phase
xpacket vss vref vpre iin ph1 ph1_b ph2 ph2_b lenif_packet

* estimated wire loads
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
cwire_pulse pulse vss 10f
.ends
