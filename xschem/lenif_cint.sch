v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vss}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=iin}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=vint}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 W=31 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l4 lab=iin}
C {lab_pin.sym} 0 30 0 0 {name=l5 lab=vint}
T {Cint in four equal parts, bottom plate on vint} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C2 W=31 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l6 lab=iin}
C {lab_pin.sym} 200 30 0 0 {name=l7 lab=vint}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C3 W=31 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l8 lab=iin}
C {lab_pin.sym} 400 30 0 0 {name=l9 lab=vint}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C4 W=31 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l10 lab=iin}
C {lab_pin.sym} 600 30 0 0 {name=l11 lab=vint}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C5 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l12 lab=vint}
C {lab_pin.sym} 1000 30 0 0 {name=l13 lab=vss}
T {1 pF load, shrinks the dip} 1040 -20 0 0 0.2 0.2 {}
