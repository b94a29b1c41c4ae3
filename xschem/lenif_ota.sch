v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=vbn}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=vbp}
C {ipin.sym} -200 -220 0 0 {name=p5 lab=vref}
C {ipin.sym} -200 -200 0 0 {name=p6 lab=iin}
C {opin.sym} -200 -180 0 0 {name=p7 lab=vint}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mtail W=192 L=2 nf=96 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l8 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l11 lab=vss}
T {tail about 4.3 uA at tt, 96 bias units} 60 -20 0 0 0.2 0.2 {}
T {four more than 92 cut the drawn OTA's dump change at ss_cold} 60 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M1a W=80 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l12 lab=dy}
C {lab_pin.sym} -20 -200 0 0 {name=l13 lab=vref}
C {lab_pin.sym} 20 -170 0 0 {name=l14 lab=tail}
C {lab_pin.sym} 20 -200 0 0 {name=l15 lab=vss}
T {split pair, weak inversion, gm/Id near 25 /V} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M1b W=80 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l16 lab=fx}
C {lab_pin.sym} 180 -200 0 0 {name=l17 lab=vref}
C {lab_pin.sym} 220 -170 0 0 {name=l18 lab=tail}
C {lab_pin.sym} 220 -200 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M2a W=80 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l20 lab=dx}
C {lab_pin.sym} 380 -200 0 0 {name=l21 lab=iin}
C {lab_pin.sym} 420 -170 0 0 {name=l22 lab=tail}
C {lab_pin.sym} 420 -200 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M2b W=80 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l24 lab=fy}
C {lab_pin.sym} 580 -200 0 0 {name=l25 lab=iin}
C {lab_pin.sym} 620 -170 0 0 {name=l26 lab=tail}
C {lab_pin.sym} 620 -200 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M3a W=4 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l29 lab=dx}
C {lab_pin.sym} 20 -370 0 0 {name=l30 lab=dx}
C {lab_pin.sym} 20 -400 0 0 {name=l31 lab=vdd}
T {cross mirrors, K = 3} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M3b W=12 L=1 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 180 -400 0 0 {name=l33 lab=dx}
C {lab_pin.sym} 220 -370 0 0 {name=l34 lab=fx}
C {lab_pin.sym} 220 -400 0 0 {name=l35 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M4a W=4 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l37 lab=dy}
C {lab_pin.sym} 420 -370 0 0 {name=l38 lab=dy}
C {lab_pin.sym} 420 -400 0 0 {name=l39 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M4b W=12 L=1 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l41 lab=dy}
C {lab_pin.sym} 620 -370 0 0 {name=l42 lab=fy}
C {lab_pin.sym} 620 -400 0 0 {name=l43 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M5a W=6 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l44 lab=fx}
C {lab_pin.sym} 180 200 0 0 {name=l45 lab=vcp}
C {lab_pin.sym} 220 230 0 0 {name=l46 lab=xd}
C {lab_pin.sym} 220 200 0 0 {name=l47 lab=vdd}
T {pmos cascodes, W = 6 in 1.5 um fingers keeps the drawn fx and fy light} 260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M5b W=6 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l48 lab=fy}
C {lab_pin.sym} 580 200 0 0 {name=l49 lab=vcp}
C {lab_pin.sym} 620 230 0 0 {name=l50 lab=vint}
C {lab_pin.sym} 620 200 0 0 {name=l51 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M6a W=8 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l52 lab=xd}
C {lab_pin.sym} 180 400 0 0 {name=l53 lab=vcn}
C {lab_pin.sym} 220 430 0 0 {name=l54 lab=nx}
C {lab_pin.sym} 220 400 0 0 {name=l55 lab=vss}
T {nmos cascodes} 260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M6b W=8 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l56 lab=vint}
C {lab_pin.sym} 580 400 0 0 {name=l57 lab=vcn}
C {lab_pin.sym} 620 430 0 0 {name=l58 lab=ny}
C {lab_pin.sym} 620 400 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M7a W=2 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l60 lab=nx}
C {lab_pin.sym} 180 600 0 0 {name=l61 lab=xd}
C {lab_pin.sym} 220 630 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l63 lab=vss}
T {output mirror, short L keeps the gate load at xd light} 260 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M7b W=2 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l64 lab=ny}
C {lab_pin.sym} 580 600 0 0 {name=l65 lab=xd}
C {lab_pin.sym} 620 630 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M8 W=4 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l69 lab=vbp}
C {lab_pin.sym} 1020 30 0 0 {name=l70 lab=vcn}
C {lab_pin.sym} 1020 0 0 0 {name=l71 lab=vdd}
T {cascode bias, 0.1 uA each} 1060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M9 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l72 lab=vcn}
C {lab_pin.sym} 980 200 0 0 {name=l73 lab=vcn}
C {lab_pin.sym} 1020 230 0 0 {name=l74 lab=ncas}
C {lab_pin.sym} 1020 200 0 0 {name=l75 lab=vss}
T {stacked pair sets vcn} 1060 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M10 W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l76 lab=ncas}
C {lab_pin.sym} 980 400 0 0 {name=l77 lab=vcn}
C {lab_pin.sym} 1020 430 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=M11 W=4 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l80 lab=vcp}
C {lab_pin.sym} 1380 400 0 0 {name=l81 lab=vbn}
C {lab_pin.sym} 1420 430 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M12 W=0.42 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l85 lab=vcp}
C {lab_pin.sym} 1420 30 0 0 {name=l86 lab=pcas}
C {lab_pin.sym} 1420 0 0 0 {name=l87 lab=vdd}
T {stacked pair sets vcp} 1460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=M13 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l88 lab=pcas}
C {lab_pin.sym} 1380 200 0 0 {name=l89 lab=vcp}
C {lab_pin.sym} 1420 230 0 0 {name=l90 lab=vcp}
C {lab_pin.sym} 1420 200 0 0 {name=l91 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=M4c W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 1780 -400 0 0 {name=l93 lab=dy}
C {lab_pin.sym} 1820 -370 0 0 {name=l94 lab=by}
C {lab_pin.sym} 1820 -400 0 0 {name=l95 lab=vdd}
T {output boost, short L keeps dy light} 1860 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=M14b W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=l96 lab=by}
C {lab_pin.sym} 1780 -200 0 0 {name=l97 lab=fx}
C {lab_pin.sym} 1820 -170 0 0 {name=l98 lab=fy}
C {lab_pin.sym} 1820 -200 0 0 {name=l99 lab=vdd}
T {switch, short L so it opens early in a dip, W = 1.5 trims the overshoot} 1860 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -400 0 0 {name=M3c W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -430 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 2180 -400 0 0 {name=l101 lab=dx}
C {lab_pin.sym} 2220 -370 0 0 {name=l102 lab=bx}
C {lab_pin.sym} 2220 -400 0 0 {name=l103 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=M14a W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 0 {name=l104 lab=bx}
C {lab_pin.sym} 2180 -200 0 0 {name=l105 lab=fy}
C {lab_pin.sym} 2220 -170 0 0 {name=l106 lab=fx}
C {lab_pin.sym} 2220 -200 0 0 {name=l107 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -400 0 0 {name=M15a W=0.42 L=0.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -430 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} 2580 -400 0 0 {name=l109 lab=fx}
C {lab_pin.sym} 2620 -370 0 0 {name=l110 lab=fx}
C {lab_pin.sym} 2620 -400 0 0 {name=l111 lab=vdd}
T {fold clamps, off at rest: a collapsed fold node held the boost on} 2660 -420 0 0 0.2 0.2 {}
T {L = 0.8 ends the boost soon enough past the dip for the drawn OTA's dump change, and late enough for the virtual ground at ss_cold} 2660 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -200 0 0 {name=M15b W=0.42 L=0.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -230 0 0 {name=l112 lab=vdd}
C {lab_pin.sym} 2580 -200 0 0 {name=l113 lab=fy}
C {lab_pin.sym} 2620 -170 0 0 {name=l114 lab=fy}
C {lab_pin.sym} 2620 -200 0 0 {name=l115 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=Mdummy_left W=10 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l116 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 20 830 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l119 lab=vss}
T {input row end dummies, one 10 um finger each, on diffusions of their own, tied to vss} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=Mdummy_right W=10 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 580 800 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 620 830 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=Mdummy_mirror_left W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l124 lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 20 -570 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 20 -600 0 0 {name=l127 lab=vdd}
T {mirror row end dummies, one finger each, on vdd} 60 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=Mdummy_mirror_right W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -630 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 580 -600 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 620 -570 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 620 -600 0 0 {name=l131 lab=vdd}
