v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p0 lab=vdd}
C {iopin.sym} -200 -380 0 0 {name=p1 lab=vss}
C {ipin.sym} -200 -360 0 0 {name=p2 lab=vbn}
C {ipin.sym} -200 -340 0 0 {name=p3 lab=vbp}
C {ipin.sym} -200 -320 0 0 {name=p4 lab=fire}
C {opin.sym} -200 -300 0 0 {name=p5 lab=ph1}
C {opin.sym} -200 -280 0 0 {name=p6 lab=ph1_b}
C {opin.sym} -200 -260 0 0 {name=p7 lab=ph2}
C {opin.sym} -200 -240 0 0 {name=p8 lab=ph2_b}
C {opin.sym} -200 -220 0 0 {name=p9 lab=pulse}
T {request gate and run latch} 0 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1A W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=set_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=fire}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=set_b_stack}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 0 0 0 {name=MN1B W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=set_b_stack}
C {lab_pin.sym} 160 0 0 0 {name=l6 lab=ready}
C {lab_pin.sym} 200 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 200 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MP1A W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 30 0 0 {name=l9 lab=set_b}
C {lab_pin.sym} 340 0 0 0 {name=l10 lab=fire}
C {lab_pin.sym} 380 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 540 0 0 0 {name=MP1B W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 30 0 0 {name=l13 lab=set_b}
C {lab_pin.sym} 520 0 0 0 {name=l14 lab=ready}
C {lab_pin.sym} 560 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 560 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MN2A W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l17 lab=run}
C {lab_pin.sym} 700 0 0 0 {name=l18 lab=set_b}
C {lab_pin.sym} 740 30 0 0 {name=l19 lab=run_stack}
C {lab_pin.sym} 740 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN2B W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l21 lab=run_stack}
C {lab_pin.sym} 880 0 0 0 {name=l22 lab=run_b}
C {lab_pin.sym} 920 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=MP2A W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 30 0 0 {name=l25 lab=run}
C {lab_pin.sym} 1060 0 0 0 {name=l26 lab=set_b}
C {lab_pin.sym} 1100 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1100 0 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MP2B W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 30 0 0 {name=l29 lab=run}
C {lab_pin.sym} 1240 0 0 0 {name=l30 lab=run_b}
C {lab_pin.sym} 1280 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=MN3A W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l33 lab=run_b}
C {lab_pin.sym} 1420 0 0 0 {name=l34 lab=done_b}
C {lab_pin.sym} 1460 30 0 0 {name=l35 lab=run_b_stack}
C {lab_pin.sym} 1460 0 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1620 0 0 0 {name=MN3B W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 -30 0 0 {name=l37 lab=run_b_stack}
C {lab_pin.sym} 1600 0 0 0 {name=l38 lab=run}
C {lab_pin.sym} 1640 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1640 0 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP3A W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l41 lab=run_b}
C {lab_pin.sym} 1780 0 0 0 {name=l42 lab=done_b}
C {lab_pin.sym} 1820 -30 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1980 0 0 0 {name=MP3B W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 30 0 0 {name=l45 lab=run_b}
C {lab_pin.sym} 1960 0 0 0 {name=l46 lab=run}
C {lab_pin.sym} 2000 -30 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 2000 0 0 0 {name=l48 lab=vdd}
T {non-overlap, each phase waits for the other to open} 0 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MN4A W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l49 lab=open1}
C {lab_pin.sym} -20 240 0 0 {name=l50 lab=run}
C {lab_pin.sym} 20 270 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 240 0 0 {name=MN4B W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 210 0 0 {name=l53 lab=open1}
C {lab_pin.sym} 160 240 0 0 {name=l54 lab=ph2}
C {lab_pin.sym} 200 270 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 200 240 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 240 0 0 {name=MP4A W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 270 0 0 {name=l57 lab=open1_stack}
C {lab_pin.sym} 340 240 0 0 {name=l58 lab=run}
C {lab_pin.sym} 380 210 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 380 240 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 540 240 0 0 {name=MP4B W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 270 0 0 {name=l61 lab=open1}
C {lab_pin.sym} 520 240 0 0 {name=l62 lab=ph2}
C {lab_pin.sym} 560 210 0 0 {name=l63 lab=open1_stack}
C {lab_pin.sym} 560 240 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 240 0 0 {name=MN5A W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 210 0 0 {name=l65 lab=open2}
C {lab_pin.sym} 700 240 0 0 {name=l66 lab=run_b}
C {lab_pin.sym} 740 270 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 740 240 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 240 0 0 {name=MN5B W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 210 0 0 {name=l69 lab=open2}
C {lab_pin.sym} 880 240 0 0 {name=l70 lab=ph1}
C {lab_pin.sym} 920 270 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 920 240 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 240 0 0 {name=MP5A W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 270 0 0 {name=l73 lab=open2_stack}
C {lab_pin.sym} 1060 240 0 0 {name=l74 lab=run_b}
C {lab_pin.sym} 1100 210 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1100 240 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1260 240 0 0 {name=MP5B W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 270 0 0 {name=l77 lab=open2}
C {lab_pin.sym} 1240 240 0 0 {name=l78 lab=ph1}
C {lab_pin.sym} 1280 210 0 0 {name=l79 lab=open2_stack}
C {lab_pin.sym} 1280 240 0 0 {name=l80 lab=vdd}
T {gap delays, rising edge only, 400 nA tails from vbn} 0 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MP6 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l81 lab=late1_b}
C {lab_pin.sym} -20 480 0 0 {name=l82 lab=open1}
C {lab_pin.sym} 20 450 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 180 480 0 0 {name=MN6T W=16 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 450 0 0 {name=l85 lab=late1_b}
C {lab_pin.sym} 160 480 0 0 {name=l86 lab=vbn}
C {lab_pin.sym} 200 510 0 0 {name=l87 lab=late1_b_tail}
C {lab_pin.sym} 200 480 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 480 0 0 {name=MN6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 450 0 0 {name=l89 lab=late1_b_tail}
C {lab_pin.sym} 340 480 0 0 {name=l90 lab=open1}
C {lab_pin.sym} 380 510 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 380 480 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 480 0 0 {name=MN7 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 450 0 0 {name=l93 lab=late1}
C {lab_pin.sym} 520 480 0 0 {name=l94 lab=late1_b}
C {lab_pin.sym} 560 510 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 560 480 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 480 0 0 {name=MP7 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 510 0 0 {name=l97 lab=late1}
C {lab_pin.sym} 700 480 0 0 {name=l98 lab=late1_b}
C {lab_pin.sym} 740 450 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 740 480 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 480 0 0 {name=MP8 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 510 0 0 {name=l101 lab=late2_b}
C {lab_pin.sym} 880 480 0 0 {name=l102 lab=open2}
C {lab_pin.sym} 920 450 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 920 480 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1080 480 0 0 {name=MN8T W=16 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 450 0 0 {name=l105 lab=late2_b}
C {lab_pin.sym} 1060 480 0 0 {name=l106 lab=vbn}
C {lab_pin.sym} 1100 510 0 0 {name=l107 lab=late2_b_tail}
C {lab_pin.sym} 1100 480 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 480 0 0 {name=MN8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 450 0 0 {name=l109 lab=late2_b_tail}
C {lab_pin.sym} 1240 480 0 0 {name=l110 lab=open2}
C {lab_pin.sym} 1280 510 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1280 480 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 480 0 0 {name=MN9 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 450 0 0 {name=l113 lab=late2}
C {lab_pin.sym} 1420 480 0 0 {name=l114 lab=late2_b}
C {lab_pin.sym} 1460 510 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1460 480 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1620 480 0 0 {name=MP9 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 510 0 0 {name=l117 lab=late2}
C {lab_pin.sym} 1600 480 0 0 {name=l118 lab=late2_b}
C {lab_pin.sym} 1640 450 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1640 480 0 0 {name=l120 lab=vdd}
T {switch drivers} 0 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MN10 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l121 lab=ph1_b}
C {lab_pin.sym} -20 720 0 0 {name=l122 lab=late1}
C {lab_pin.sym} 20 750 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 20 720 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 180 720 0 0 {name=MP10 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 750 0 0 {name=l125 lab=ph1_b}
C {lab_pin.sym} 160 720 0 0 {name=l126 lab=late1}
C {lab_pin.sym} 200 690 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 200 720 0 0 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 720 0 0 {name=MN11 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 690 0 0 {name=l129 lab=ph1}
C {lab_pin.sym} 340 720 0 0 {name=l130 lab=ph1_b}
C {lab_pin.sym} 380 750 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 380 720 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 540 720 0 0 {name=MP11 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 750 0 0 {name=l133 lab=ph1}
C {lab_pin.sym} 520 720 0 0 {name=l134 lab=ph1_b}
C {lab_pin.sym} 560 690 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 560 720 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 720 0 0 {name=MN12 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 690 0 0 {name=l137 lab=ph2_b}
C {lab_pin.sym} 700 720 0 0 {name=l138 lab=late2}
C {lab_pin.sym} 740 750 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 740 720 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 720 0 0 {name=MP12 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 750 0 0 {name=l141 lab=ph2_b}
C {lab_pin.sym} 880 720 0 0 {name=l142 lab=late2}
C {lab_pin.sym} 920 690 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 920 720 0 0 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1080 720 0 0 {name=MN13 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 690 0 0 {name=l145 lab=ph2}
C {lab_pin.sym} 1060 720 0 0 {name=l146 lab=ph2_b}
C {lab_pin.sym} 1100 750 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1100 720 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 720 0 0 {name=MP13 W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 750 0 0 {name=l149 lab=ph2}
C {lab_pin.sym} 1240 720 0 0 {name=l150 lab=ph2_b}
C {lab_pin.sym} 1280 690 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 1280 720 0 0 {name=l152 lab=vdd}
T {pulse buffer for 50 fF} 0 870 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MN14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l153 lab=pulse_b}
C {lab_pin.sym} -20 960 0 0 {name=l154 lab=late2}
C {lab_pin.sym} 20 990 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 20 960 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 180 960 0 0 {name=MP14 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 990 0 0 {name=l157 lab=pulse_b}
C {lab_pin.sym} 160 960 0 0 {name=l158 lab=late2}
C {lab_pin.sym} 200 930 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 200 960 0 0 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 960 0 0 {name=MN15 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 930 0 0 {name=l161 lab=pulse}
C {lab_pin.sym} 340 960 0 0 {name=l162 lab=pulse_b}
C {lab_pin.sym} 380 990 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 380 960 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 540 960 0 0 {name=MP15 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 990 0 0 {name=l165 lab=pulse}
C {lab_pin.sym} 520 960 0 0 {name=l166 lab=pulse_b}
C {lab_pin.sym} 560 930 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 560 960 0 0 {name=l168 lab=vdd}
T {dump timer runs while ph1 is open, reset at the far end and the middle} 0 1110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MN16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l169 lab=timer_top}
C {lab_pin.sym} -20 1200 0 0 {name=l170 lab=ph1}
C {lab_pin.sym} 20 1230 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 180 1200 0 0 {name=MP16 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 1230 0 0 {name=l173 lab=timer_top}
C {lab_pin.sym} 160 1200 0 0 {name=l174 lab=ph1}
C {lab_pin.sym} 200 1170 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 200 1200 0 0 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 1200 0 0 {name=MN17 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1170 0 0 {name=l177 lab=line4}
C {lab_pin.sym} 340 1200 0 0 {name=l178 lab=ph1}
C {lab_pin.sym} 380 1230 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 380 1200 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 1200 0 0 {name=MN18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 1170 0 0 {name=l181 lab=ramp}
C {lab_pin.sym} 520 1200 0 0 {name=l182 lab=ph1}
C {lab_pin.sym} 560 1230 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 560 1200 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1200 0 0 {name=C1 W=4.0 L=4.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 720 1170 0 0 {name=l185 lab=ramp}
C {lab_pin.sym} 720 1230 0 0 {name=l186 lab=vss}
T {res_high_po line, 2.8 MOhm; its own poly capacitance sets most of the time} 0 1350 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 1440 0 0 {name=R1 W=0.35 L=355.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1410 0 0 {name=l187 lab=timer_top}
C {lab_pin.sym} 0 1470 0 0 {name=l188 lab=line1}
C {lab_pin.sym} -20 1440 0 0 {name=l189 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 180 1440 0 0 {name=R2 W=0.35 L=355.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 180 1410 0 0 {name=l190 lab=line1}
C {lab_pin.sym} 180 1470 0 0 {name=l191 lab=line2}
C {lab_pin.sym} 160 1440 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 1440 0 0 {name=R3 W=0.35 L=355.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 1410 0 0 {name=l193 lab=line2}
C {lab_pin.sym} 360 1470 0 0 {name=l194 lab=line3}
C {lab_pin.sym} 340 1440 0 0 {name=l195 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 540 1440 0 0 {name=R4 W=0.35 L=355.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 540 1410 0 0 {name=l196 lab=line3}
C {lab_pin.sym} 540 1470 0 0 {name=l197 lab=line4}
C {lab_pin.sym} 520 1440 0 0 {name=l198 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 1440 0 0 {name=R5 W=0.35 L=355.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 1410 0 0 {name=l199 lab=line4}
C {lab_pin.sym} 720 1470 0 0 {name=l200 lab=line5}
C {lab_pin.sym} 700 1440 0 0 {name=l201 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 1440 0 0 {name=R6 W=0.35 L=355.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 1410 0 0 {name=l202 lab=line5}
C {lab_pin.sym} 900 1470 0 0 {name=l203 lab=line6}
C {lab_pin.sym} 880 1440 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 1440 0 0 {name=R7 W=0.35 L=355.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 1410 0 0 {name=l205 lab=line6}
C {lab_pin.sym} 1080 1470 0 0 {name=l206 lab=line7}
C {lab_pin.sym} 1060 1440 0 0 {name=l207 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 1440 0 0 {name=R8 W=0.35 L=355.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 1410 0 0 {name=l208 lab=line7}
C {lab_pin.sym} 1260 1470 0 0 {name=l209 lab=ramp}
C {lab_pin.sym} 1240 1440 0 0 {name=l210 lab=vss}
T {trip at the inverter threshold, long devices limit the crossbar current} 0 1590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1680 0 0 {name=MN19 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1650 0 0 {name=l211 lab=tripped_b}
C {lab_pin.sym} -20 1680 0 0 {name=l212 lab=ramp}
C {lab_pin.sym} 20 1710 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 20 1680 0 0 {name=l214 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 180 1680 0 0 {name=MP19 W=0.42 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 1710 0 0 {name=l215 lab=tripped_b}
C {lab_pin.sym} 160 1680 0 0 {name=l216 lab=ramp}
C {lab_pin.sym} 200 1650 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 200 1680 0 0 {name=l218 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 1680 0 0 {name=MN20 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1650 0 0 {name=l219 lab=tripped}
C {lab_pin.sym} 340 1680 0 0 {name=l220 lab=tripped_b}
C {lab_pin.sym} 380 1710 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 380 1680 0 0 {name=l222 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 540 1680 0 0 {name=MP20 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 1710 0 0 {name=l223 lab=tripped}
C {lab_pin.sym} 520 1680 0 0 {name=l224 lab=tripped_b}
C {lab_pin.sym} 560 1650 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 560 1680 0 0 {name=l226 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 1680 0 0 {name=MN21 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1650 0 0 {name=l227 lab=done_b}
C {lab_pin.sym} 700 1680 0 0 {name=l228 lab=tripped}
C {lab_pin.sym} 740 1710 0 0 {name=l229 lab=vss}
C {lab_pin.sym} 740 1680 0 0 {name=l230 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1680 0 0 {name=MP21 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1710 0 0 {name=l231 lab=done_b}
C {lab_pin.sym} 880 1680 0 0 {name=l232 lab=tripped}
C {lab_pin.sym} 920 1650 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 920 1680 0 0 {name=l234 lab=vdd}
T {precharge hold-off, 100 nA from vbp while ph1 is closed} 0 1830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=MP22 W=4 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1950 0 0 {name=l235 lab=hold_source}
C {lab_pin.sym} -20 1920 0 0 {name=l236 lab=vbp}
C {lab_pin.sym} 20 1890 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 20 1920 0 0 {name=l238 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 180 1920 0 0 {name=MP23 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 1950 0 0 {name=l239 lab=hold}
C {lab_pin.sym} 160 1920 0 0 {name=l240 lab=ph1_b}
C {lab_pin.sym} 200 1890 0 0 {name=l241 lab=hold_source}
C {lab_pin.sym} 200 1920 0 0 {name=l242 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 1920 0 0 {name=MN24 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1890 0 0 {name=l243 lab=hold}
C {lab_pin.sym} 340 1920 0 0 {name=l244 lab=ph1_b}
C {lab_pin.sym} 380 1950 0 0 {name=l245 lab=vss}
C {lab_pin.sym} 380 1920 0 0 {name=l246 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 1920 0 0 {name=MN25 W=0.42 L=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 1890 0 0 {name=l247 lab=ready_b}
C {lab_pin.sym} 520 1920 0 0 {name=l248 lab=hold}
C {lab_pin.sym} 560 1950 0 0 {name=l249 lab=vss}
C {lab_pin.sym} 560 1920 0 0 {name=l250 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 1920 0 0 {name=MP25 W=0.42 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1950 0 0 {name=l251 lab=ready_b}
C {lab_pin.sym} 700 1920 0 0 {name=l252 lab=hold}
C {lab_pin.sym} 740 1890 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 740 1920 0 0 {name=l254 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1920 0 0 {name=MN26 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1890 0 0 {name=l255 lab=ready}
C {lab_pin.sym} 880 1920 0 0 {name=l256 lab=ready_b}
C {lab_pin.sym} 920 1950 0 0 {name=l257 lab=vss}
C {lab_pin.sym} 920 1920 0 0 {name=l258 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1920 0 0 {name=MP26 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1950 0 0 {name=l259 lab=ready}
C {lab_pin.sym} 1060 1920 0 0 {name=l260 lab=ready_b}
C {lab_pin.sym} 1100 1890 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 1100 1920 0 0 {name=l262 lab=vdd}
