v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p0 lab=vss}
C {ipin.sym} -200 -380 0 0 {name=p1 lab=vref}
C {ipin.sym} -200 -360 0 0 {name=p2 lab=vpre}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=iin}
C {ipin.sym} -200 -320 0 0 {name=p4 lab=ph1}
C {ipin.sym} -200 -300 0 0 {name=p5 lab=ph1_b}
C {ipin.sym} -200 -280 0 0 {name=p6 lab=ph2}
C {ipin.sym} -200 -260 0 0 {name=p7 lab=ph2_b}
T {packet capacitor, 22.4 um square for 1.0 pF} 0 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=cp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {precharge switch, 0.7 V of overdrive; dummy half size on the cp side} 0 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l3 lab=cp}
C {lab_pin.sym} -20 240 0 0 {name=l4 lab=ph1}
C {lab_pin.sym} 20 270 0 0 {name=l5 lab=vpre}
C {lab_pin.sym} 20 240 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 240 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 210 0 0 {name=l7 lab=cp}
C {lab_pin.sym} 160 240 0 0 {name=l8 lab=ph1_b}
C {lab_pin.sym} 200 270 0 0 {name=l9 lab=cp}
C {lab_pin.sym} 200 240 0 0 {name=l10 lab=vss}
T {dump T-switch, 4 um wide to settle Cp at 0.11 V of overdrive} 0 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=M3 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l11 lab=cp}
C {lab_pin.sym} -20 480 0 0 {name=l12 lab=ph2}
C {lab_pin.sym} 20 510 0 0 {name=l13 lab=middle}
C {lab_pin.sym} 20 480 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 480 0 0 {name=M4 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 450 0 0 {name=l15 lab=middle}
C {lab_pin.sym} 160 480 0 0 {name=l16 lab=ph2}
C {lab_pin.sym} 200 510 0 0 {name=l17 lab=iin}
C {lab_pin.sym} 200 480 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 480 0 0 {name=M5 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 450 0 0 {name=l19 lab=middle}
C {lab_pin.sym} 340 480 0 0 {name=l20 lab=ph2_b}
C {lab_pin.sym} 380 510 0 0 {name=l21 lab=vref}
C {lab_pin.sym} 380 480 0 0 {name=l22 lab=vss}
T {half-size dummies on the iin side of each dump switch} 0 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l23 lab=middle}
C {lab_pin.sym} -20 720 0 0 {name=l24 lab=ph2_b}
C {lab_pin.sym} 20 750 0 0 {name=l25 lab=middle}
C {lab_pin.sym} 20 720 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 720 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 690 0 0 {name=l27 lab=iin}
C {lab_pin.sym} 160 720 0 0 {name=l28 lab=ph2_b}
C {lab_pin.sym} 200 750 0 0 {name=l29 lab=iin}
C {lab_pin.sym} 200 720 0 0 {name=l30 lab=vss}
