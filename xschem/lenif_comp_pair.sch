v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -280 0 0 {name=p1 lab=vint}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=vth}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=drain_int}
C {iopin.sym} -300 -220 0 0 {name=p4 lab=drain_th}
C {iopin.sym} -300 -200 0 0 {name=p5 lab=tail}
C {iopin.sym} -300 -180 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mdummy_left W=2 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=vss}
T {end dummy on a diffusion of its own, every pin on vss} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mint W=4 L=0.25 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l11 lab=drain_int}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=vint}
C {lab_pin.sym} 320 30 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l14 lab=vss}
T {outer fingers A, short L holds the latch swing down} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Mth W=4 L=0.25 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l15 lab=drain_th}
C {lab_pin.sym} 580 0 0 0 {name=l16 lab=vth}
C {lab_pin.sym} 620 30 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l18 lab=vss}
T {inner fingers B, matched to A} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Mdummy_right W=2 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 920 30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l22 lab=vss}
T {end dummy on a diffusion of its own, every pin on vss} 960 -20 0 0 0.2 0.2 {}
