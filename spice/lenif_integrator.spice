* lenif integrator

.subckt lenif_integrator vdd vss vbn vbp vref iin vint
xota vdd vss vbn vbp vref iin vint lenif_ota
xcint vss iin vint lenif_cint

* wire loads
cwire_iin iin vss 20f
cwire_vint vint vss 30f
.ends
