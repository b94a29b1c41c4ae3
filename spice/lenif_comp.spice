* lenif comparator

.subckt lenif_comp vdd vss vbn vbp vint vth fire
xpair vint vth drain_int drain_th tail vss lenif_comp_pair
xstage vdd vss vbn drain_int drain_th tail fire lenif_comp_stage

* vint side latch node
cwire_int drain_int vss 10f

* vth side latch node
cwire_th drain_th vss 10f

* common source
cwire_tail tail vss 10f
.ends
