v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -280 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=vbn}
C {iopin.sym} -300 -220 0 0 {name=p4 lab=drain_int}
C {iopin.sym} -300 -200 0 0 {name=p5 lab=drain_th}
C {iopin.sym} -300 -180 0 0 {name=p6 lab=tail}
C {opin.sym} -300 -160 0 0 {name=p7 lab=fire}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mtail W=26 L=2 nf=13 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l8 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l11 lab=vss}
T {0.65 uA, 13 bias units} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mdiode_int W=3 L=0.4 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l13 lab=drain_int}
C {lab_pin.sym} 320 30 0 0 {name=l14 lab=drain_int}
C {lab_pin.sym} 320 0 0 0 {name=l15 lab=vdd}
T {diode load, six 0.5 um fingers} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mcross_int W=2 L=0.4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l17 lab=drain_th}
C {lab_pin.sym} 620 30 0 0 {name=l18 lab=drain_int}
C {lab_pin.sym} 620 0 0 0 {name=l19 lab=vdd}
T {four against six diodes, gain about 3 and never bistable under mismatch} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=Mcross_th W=2 L=0.4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l21 lab=drain_int}
C {lab_pin.sym} 920 30 0 0 {name=l22 lab=drain_th}
C {lab_pin.sym} 920 0 0 0 {name=l23 lab=vdd}
T {matched to Mcross_int} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=Mdiode_th W=3 L=0.4 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l25 lab=drain_th}
C {lab_pin.sym} 20 230 0 0 {name=l26 lab=drain_th}
C {lab_pin.sym} 20 200 0 0 {name=l27 lab=vdd}
T {matched to Mdiode_int} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=Mgain_th W=1.5 L=0.4 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l29 lab=drain_th}
C {lab_pin.sym} 320 230 0 0 {name=l30 lab=mirror}
C {lab_pin.sym} 320 200 0 0 {name=l31 lab=vdd}
T {half a diode load, 0.1 uA a side} 360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=Mgain_int W=1.5 L=0.4 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l33 lab=drain_int}
C {lab_pin.sym} 620 230 0 0 {name=l34 lab=second}
C {lab_pin.sym} 620 200 0 0 {name=l35 lab=vdd}
T {matched to Mgain_th} 660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=Mmirror_diode W=0.5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l36 lab=mirror}
C {lab_pin.sym} 880 200 0 0 {name=l37 lab=mirror}
C {lab_pin.sym} 920 230 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l39 lab=vss}
T {folds the second stage to one output} 960 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Mmirror_out W=0.5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l40 lab=second}
C {lab_pin.sym} -20 400 0 0 {name=l41 lab=mirror}
C {lab_pin.sym} 20 430 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l43 lab=vss}
T {matched to Mmirror_diode} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=Mout_p W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l1001 lab=pull_up}
C {lab_pin.sym} 280 400 0 0 {name=l1002 lab=second}
C {lab_pin.sym} 320 430 0 0 {name=l1003 lab=decided}
C {lab_pin.sym} 320 400 0 0 {name=l1004 lab=vdd}
T {limited pull-up, so the inverter switches near an nfet threshold of second and sees the release early} 360 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=Mout_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l1005 lab=decided}
C {lab_pin.sym} 580 400 0 0 {name=l1006 lab=second}
C {lab_pin.sym} 620 430 0 0 {name=l1007 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l1008 lab=vss}
T {decision inverter} 660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=Msteer_th W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l52 lab=drain_th}
C {lab_pin.sym} 880 400 0 0 {name=l53 lab=decided}
C {lab_pin.sym} 920 430 0 0 {name=l54 lab=steer}
C {lab_pin.sym} 920 400 0 0 {name=l55 lab=vss}
T {holds fire high, gated ahead of the Schmitt so that the fast output edge stays off the first stage} 960 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Msteer_int W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l56 lab=drain_int}
C {lab_pin.sym} -20 600 0 0 {name=l57 lab=second}
C {lab_pin.sym} 20 630 0 0 {name=l58 lab=steer}
C {lab_pin.sym} 20 600 0 0 {name=l59 lab=vss}
T {holds fire low} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=Mhold W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l60 lab=steer}
C {lab_pin.sym} 280 600 0 0 {name=l61 lab=vbn}
C {lab_pin.sym} 320 630 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l63 lab=vss}
T {23 nA steered by the output sets the hysteresis against the pair gm. L = 8 against the bias L = 2 makes this current fall with temperature, which cancels the rise of n UT in the hysteresis.} 360 580 0 0 0.2 0.2 {}
T {local pfet bias and pull-up limit} 0 710 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=Mref W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l1009 lab=bias_p}
C {lab_pin.sym} -20 800 0 0 {name=l1010 lab=vbn}
C {lab_pin.sym} 20 830 0 0 {name=l1011 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l1012 lab=vss}
T {one bias unit, 50 nA} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=Mbias_p W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l1013 lab=vdd}
C {lab_pin.sym} 280 800 0 0 {name=l1014 lab=bias_p}
C {lab_pin.sym} 320 830 0 0 {name=l1015 lab=bias_p}
C {lab_pin.sym} 320 800 0 0 {name=l1016 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=Mlimit W=10 L=2 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l1017 lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l1018 lab=bias_p}
C {lab_pin.sym} 620 830 0 0 {name=l1019 lab=pull_up}
C {lab_pin.sym} 620 800 0 0 {name=l1020 lab=vdd}
T {0.5 uA, bounds the crossbar while second crosses slowly} 660 780 0 0 0.2 0.2 {}
T {Schmitt trigger and output driver} 0 910 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=Mschmitt_p1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l1021 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l1022 lab=decided}
C {lab_pin.sym} 20 1030 0 0 {name=l1023 lab=stack_p}
C {lab_pin.sym} 20 1000 0 0 {name=l1024 lab=vdd}
T {long input and feedback devices bound the crossbar on the limited rise of decided} 60 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=Mschmitt_p2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l1025 lab=stack_p}
C {lab_pin.sym} 280 1000 0 0 {name=l1026 lab=decided}
C {lab_pin.sym} 320 1030 0 0 {name=l1027 lab=fire_b}
C {lab_pin.sym} 320 1000 0 0 {name=l1028 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=Mschmitt_pf W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l1029 lab=stack_p}
C {lab_pin.sym} 580 1000 0 0 {name=l1030 lab=fire_b}
C {lab_pin.sym} 620 1030 0 0 {name=l1031 lab=vss}
C {lab_pin.sym} 620 1000 0 0 {name=l1032 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=Mschmitt_n1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l1033 lab=stack_n}
C {lab_pin.sym} 880 1000 0 0 {name=l1034 lab=decided}
C {lab_pin.sym} 920 1030 0 0 {name=l1035 lab=vss}
C {lab_pin.sym} 920 1000 0 0 {name=l1036 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=Mschmitt_n2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l1037 lab=fire_b}
C {lab_pin.sym} -20 1200 0 0 {name=l1038 lab=decided}
C {lab_pin.sym} 20 1230 0 0 {name=l1039 lab=stack_n}
C {lab_pin.sym} 20 1200 0 0 {name=l1040 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=Mschmitt_nf W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l1041 lab=vdd}
C {lab_pin.sym} 280 1200 0 0 {name=l1042 lab=fire_b}
C {lab_pin.sym} 320 1230 0 0 {name=l1043 lab=stack_n}
C {lab_pin.sym} 320 1200 0 0 {name=l1044 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=Mdrive_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l1045 lab=vdd}
C {lab_pin.sym} 580 1200 0 0 {name=l1046 lab=fire_b}
C {lab_pin.sym} 620 1230 0 0 {name=l1047 lab=fire}
C {lab_pin.sym} 620 1200 0 0 {name=l1048 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=Mdrive_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l1049 lab=fire}
C {lab_pin.sym} 880 1200 0 0 {name=l1050 lab=fire_b}
C {lab_pin.sym} 920 1230 0 0 {name=l1051 lab=vss}
C {lab_pin.sym} 920 1200 0 0 {name=l1052 lab=vss}
T {drives the phase generator, whose kickback cannot reach the Schmitt input} 960 1180 0 0 0.2 0.2 {}
