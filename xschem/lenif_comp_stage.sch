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
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=Mout_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l45 lab=second}
C {lab_pin.sym} 320 430 0 0 {name=l46 lab=fire}
C {lab_pin.sym} 320 400 0 0 {name=l47 lab=vdd}
T {output inverter} 360 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=Mout_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l48 lab=fire}
C {lab_pin.sym} 580 400 0 0 {name=l49 lab=second}
C {lab_pin.sym} 620 430 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l51 lab=vss}
T {output inverter} 660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=Msteer_th W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l52 lab=drain_th}
C {lab_pin.sym} 880 400 0 0 {name=l53 lab=fire}
C {lab_pin.sym} 920 430 0 0 {name=l54 lab=steer}
C {lab_pin.sym} 920 400 0 0 {name=l55 lab=vss}
T {holds fire high} 960 380 0 0 0.2 0.2 {}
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
