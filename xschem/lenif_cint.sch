v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vss}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=iin}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=vint}
T {Cint in eight units of the packet capacitor's 22.4 um square, 8.2 pF; top plates on iin, bottom plates on vint} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l4 lab=iin}
C {lab_pin.sym} 0 30 0 0 {name=l5 lab=vint}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C2 W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l6 lab=iin}
C {lab_pin.sym} 200 30 0 0 {name=l7 lab=vint}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C3 W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l8 lab=iin}
C {lab_pin.sym} 400 30 0 0 {name=l9 lab=vint}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C4 W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l10 lab=iin}
C {lab_pin.sym} 600 30 0 0 {name=l11 lab=vint}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 160 0 0 {name=C5 W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l12 lab=iin}
C {lab_pin.sym} 0 190 0 0 {name=l13 lab=vint}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 160 0 0 {name=C6 W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 130 0 0 {name=l14 lab=iin}
C {lab_pin.sym} 200 190 0 0 {name=l15 lab=vint}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 160 0 0 {name=C7 W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 130 0 0 {name=l16 lab=iin}
C {lab_pin.sym} 400 190 0 0 {name=l17 lab=vint}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 160 0 0 {name=C8 W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 130 0 0 {name=l18 lab=iin}
C {lab_pin.sym} 600 190 0 0 {name=l19 lab=vint}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C9 W=21 L=21 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l20 lab=vint}
C {lab_pin.sym} 1000 30 0 0 {name=l21 lab=vss}
T {0.9 pF load, about 1 pF with the bottom plates of the units, shrinks the dip} 1040 -20 0 0 0.2 0.2 {}
