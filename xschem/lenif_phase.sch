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
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=set_b_stack}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=fire}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1B W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=set_b_stack}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=ready}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP1A W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=set_b}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=fire}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP1B W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=set_b}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=ready}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN2A W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=run}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=run_stack}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=set_b}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN2B W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=run_stack}
C {lab_pin.sym} 1020 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=run_b}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP2A W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l26 lab=run}
C {lab_pin.sym} 1180 0 0 0 {name=l27 lab=set_b}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MP2B W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1420 30 0 0 {name=l30 lab=run}
C {lab_pin.sym} 1380 0 0 0 {name=l31 lab=run_b}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MN3A W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l33 lab=run_b}
C {lab_pin.sym} 1620 30 0 0 {name=l34 lab=run_b_stack}
C {lab_pin.sym} 1580 0 0 0 {name=l35 lab=done_b}
C {lab_pin.sym} 1620 0 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MN3B W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l37 lab=run_b_stack}
C {lab_pin.sym} 1820 30 0 0 {name=l38 lab=run_b_armed}
C {lab_pin.sym} 1780 0 0 0 {name=l39 lab=run}
C {lab_pin.sym} 1820 0 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MP3A W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 2220 30 0 0 {name=l46 lab=run_b}
C {lab_pin.sym} 2180 0 0 0 {name=l47 lab=done_b}
C {lab_pin.sym} 2220 0 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MP3B W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 2420 30 0 0 {name=l50 lab=run_b}
C {lab_pin.sym} 2380 0 0 0 {name=l51 lab=run}
C {lab_pin.sym} 2420 0 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MN3D W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l385 lab=run_b_armed}
C {lab_pin.sym} 2820 30 0 0 {name=l386 lab=vss}
C {lab_pin.sym} 2780 0 0 0 {name=l387 lab=armed}
C {lab_pin.sym} 2820 0 0 0 {name=l388 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MP3D W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l389 lab=vdd}
C {lab_pin.sym} 3020 30 0 0 {name=l390 lab=run_b}
C {lab_pin.sym} 2980 0 0 0 {name=l391 lab=armed}
C {lab_pin.sym} 3020 0 0 0 {name=l392 lab=vdd}
T {a charged spent node holds run_b high between packets, so the idle state is the only one} 2800 45 0 0 0.12 0.12 {}
T {non-overlap, each phase waits for the other to open} 0 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MN4A W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l57 lab=open1_b}
C {lab_pin.sym} 20 270 0 0 {name=l58 lab=open1_stack}
C {lab_pin.sym} -20 240 0 0 {name=l59 lab=run_b}
C {lab_pin.sym} 20 240 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=MN4B W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 210 0 0 {name=l61 lab=open1_stack}
C {lab_pin.sym} 220 270 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 180 240 0 0 {name=l63 lab=ph2_b}
C {lab_pin.sym} 220 240 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 240 0 0 {name=MP4A W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 210 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 420 270 0 0 {name=l66 lab=open1_b}
C {lab_pin.sym} 380 240 0 0 {name=l67 lab=run_b}
C {lab_pin.sym} 420 240 0 0 {name=l68 lab=vdd}
T {ph1 opens only after run_b has fallen, so nothing the request starts can withdraw it before the latch holds} 400 285 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 240 0 0 {name=MP4B W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 210 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 620 270 0 0 {name=l70 lab=open1_b}
C {lab_pin.sym} 580 240 0 0 {name=l71 lab=ph2_b}
C {lab_pin.sym} 620 240 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 240 0 0 {name=MN5A W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 210 0 0 {name=l73 lab=open2}
C {lab_pin.sym} 820 270 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 780 240 0 0 {name=l75 lab=run_b}
C {lab_pin.sym} 820 240 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 240 0 0 {name=MN5B W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 210 0 0 {name=l77 lab=open2}
C {lab_pin.sym} 1020 270 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 980 240 0 0 {name=l79 lab=ph1}
C {lab_pin.sym} 1020 240 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 240 0 0 {name=MP5A W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 210 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1220 270 0 0 {name=l82 lab=open2_stack}
C {lab_pin.sym} 1180 240 0 0 {name=l83 lab=run_b}
C {lab_pin.sym} 1220 240 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 240 0 0 {name=MP5B W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 210 0 0 {name=l85 lab=open2_stack}
C {lab_pin.sym} 1420 270 0 0 {name=l86 lab=open2}
C {lab_pin.sym} 1380 240 0 0 {name=l87 lab=ph1}
C {lab_pin.sym} 1420 240 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 240 0 0 {name=MN6I W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 210 0 0 {name=l89 lab=open1}
C {lab_pin.sym} 1620 270 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1580 240 0 0 {name=l91 lab=open1_b}
C {lab_pin.sym} 1620 240 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 240 0 0 {name=MP6I W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 210 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1820 270 0 0 {name=l94 lab=open1}
C {lab_pin.sym} 1780 240 0 0 {name=l95 lab=open1_b}
C {lab_pin.sym} 1820 240 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 240 0 0 {name=MN8I W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 210 0 0 {name=l97 lab=open2_b}
C {lab_pin.sym} 2020 270 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 1980 240 0 0 {name=l99 lab=open2}
C {lab_pin.sym} 2020 240 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 240 0 0 {name=MP8I W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 210 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 2220 270 0 0 {name=l102 lab=open2_b}
C {lab_pin.sym} 2180 240 0 0 {name=l103 lab=open2}
C {lab_pin.sym} 2220 240 0 0 {name=l104 lab=vdd}
T {gap 1, slow fall of late1_b, trip near vdd - Vsg} 0 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MP6 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 20 510 0 0 {name=l106 lab=late1_b}
C {lab_pin.sym} -20 480 0 0 {name=l107 lab=open1}
C {lab_pin.sym} 20 480 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=MN6C W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 450 0 0 {name=l109 lab=late1_b}
C {lab_pin.sym} 220 510 0 0 {name=l110 lab=late1_b_cascode}
C {lab_pin.sym} 180 480 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 220 480 0 0 {name=l112 lab=vss}
T {cascode, keeps the tail drain off late_b} 200 525 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=MN6T W=20 L=2 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 450 0 0 {name=l113 lab=late1_b_cascode}
C {lab_pin.sym} 420 510 0 0 {name=l114 lab=late1_b_tail}
C {lab_pin.sym} 380 480 0 0 {name=l115 lab=bias_gap}
C {lab_pin.sym} 420 480 0 0 {name=l116 lab=vss}
T {500 nA sets the gap} 400 525 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 480 0 0 {name=MN6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 450 0 0 {name=l117 lab=late1_b_tail}
C {lab_pin.sym} 620 510 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 580 480 0 0 {name=l119 lab=open1}
C {lab_pin.sym} 620 480 0 0 {name=l120 lab=vss}
T {switch below the tail, a tail node at 0 V would share charge with late_b} 600 525 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 480 0 0 {name=MP7A W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 450 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 820 510 0 0 {name=l122 lab=late1_stack}
C {lab_pin.sym} 780 480 0 0 {name=l123 lab=open1_b}
C {lab_pin.sym} 820 480 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 480 0 0 {name=MP7B W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 450 0 0 {name=l125 lab=late1_stack}
C {lab_pin.sym} 1020 510 0 0 {name=l126 lab=late1}
C {lab_pin.sym} 980 480 0 0 {name=l127 lab=late1_b}
C {lab_pin.sym} 1020 480 0 0 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=MN7A W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l129 lab=late1}
C {lab_pin.sym} 1220 510 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 1180 480 0 0 {name=l131 lab=open1_b}
C {lab_pin.sym} 1220 480 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 480 0 0 {name=MN7B W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 450 0 0 {name=l133 lab=late1}
C {lab_pin.sym} 1420 510 0 0 {name=l134 lab=late1_starve}
C {lab_pin.sym} 1380 480 0 0 {name=l135 lab=late1_b}
C {lab_pin.sym} 1420 480 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 480 0 0 {name=MN7T W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 450 0 0 {name=l137 lab=late1_starve}
C {lab_pin.sym} 1620 510 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 1580 480 0 0 {name=l139 lab=bias_gap}
C {lab_pin.sym} 1620 480 0 0 {name=l140 lab=vss}
T {50 nA caps the crossbar on the slow edge} 1600 525 0 0 0.12 0.12 {}
T {gap 2, slow fall of late2_b, trip near vdd - Vsg} 0 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MP8 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 20 750 0 0 {name=l142 lab=late2_b}
C {lab_pin.sym} -20 720 0 0 {name=l143 lab=open2}
C {lab_pin.sym} 20 720 0 0 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=MN8C W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 690 0 0 {name=l145 lab=late2_b}
C {lab_pin.sym} 220 750 0 0 {name=l146 lab=late2_b_cascode}
C {lab_pin.sym} 180 720 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 220 720 0 0 {name=l148 lab=vss}
T {cascode, keeps the tail drain off late_b} 200 765 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 720 0 0 {name=MN8T W=20 L=2 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 690 0 0 {name=l149 lab=late2_b_cascode}
C {lab_pin.sym} 420 750 0 0 {name=l150 lab=late2_b_tail}
C {lab_pin.sym} 380 720 0 0 {name=l151 lab=bias_gap}
C {lab_pin.sym} 420 720 0 0 {name=l152 lab=vss}
T {500 nA sets the gap} 400 765 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 720 0 0 {name=MN8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 690 0 0 {name=l153 lab=late2_b_tail}
C {lab_pin.sym} 620 750 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 580 720 0 0 {name=l155 lab=open2}
C {lab_pin.sym} 620 720 0 0 {name=l156 lab=vss}
T {switch below the tail, a tail node at 0 V would share charge with late_b} 600 765 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 720 0 0 {name=MP9A W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 690 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 820 750 0 0 {name=l158 lab=late2_stack}
C {lab_pin.sym} 780 720 0 0 {name=l159 lab=open2_b}
C {lab_pin.sym} 820 720 0 0 {name=l160 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 720 0 0 {name=MP9B W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 690 0 0 {name=l161 lab=late2_stack}
C {lab_pin.sym} 1020 750 0 0 {name=l162 lab=late2}
C {lab_pin.sym} 980 720 0 0 {name=l163 lab=late2_b}
C {lab_pin.sym} 1020 720 0 0 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 720 0 0 {name=MN9A W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 690 0 0 {name=l165 lab=late2}
C {lab_pin.sym} 1220 750 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 1180 720 0 0 {name=l167 lab=open2_b}
C {lab_pin.sym} 1220 720 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 720 0 0 {name=MN9B W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 690 0 0 {name=l169 lab=late2}
C {lab_pin.sym} 1420 750 0 0 {name=l170 lab=late2_starve}
C {lab_pin.sym} 1380 720 0 0 {name=l171 lab=late2_b}
C {lab_pin.sym} 1420 720 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 720 0 0 {name=MN9T W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 690 0 0 {name=l173 lab=late2_starve}
C {lab_pin.sym} 1620 750 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 1580 720 0 0 {name=l175 lab=bias_gap}
C {lab_pin.sym} 1620 720 0 0 {name=l176 lab=vss}
T {50 nA caps the crossbar on the slow edge} 1600 765 0 0 0.12 0.12 {}
T {switch drivers} 0 870 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MN10 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l177 lab=ph1_b}
C {lab_pin.sym} 20 990 0 0 {name=l178 lab=vss}
C {lab_pin.sym} -20 960 0 0 {name=l179 lab=late1}
C {lab_pin.sym} 20 960 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 960 0 0 {name=MP10 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 930 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 220 990 0 0 {name=l182 lab=ph1_b}
C {lab_pin.sym} 180 960 0 0 {name=l183 lab=late1}
C {lab_pin.sym} 220 960 0 0 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=MN11 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l185 lab=ph1}
C {lab_pin.sym} 420 990 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 380 960 0 0 {name=l187 lab=ph1_b}
C {lab_pin.sym} 420 960 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 960 0 0 {name=MP11 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 620 990 0 0 {name=l190 lab=ph1}
C {lab_pin.sym} 580 960 0 0 {name=l191 lab=ph1_b}
C {lab_pin.sym} 620 960 0 0 {name=l192 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 960 0 0 {name=MN12 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l193 lab=ph2_b}
C {lab_pin.sym} 820 990 0 0 {name=l194 lab=vss}
C {lab_pin.sym} 780 960 0 0 {name=l195 lab=late2}
C {lab_pin.sym} 820 960 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 960 0 0 {name=MP12 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 930 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 1020 990 0 0 {name=l198 lab=ph2_b}
C {lab_pin.sym} 980 960 0 0 {name=l199 lab=late2}
C {lab_pin.sym} 1020 960 0 0 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=MN13 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l201 lab=ph2}
C {lab_pin.sym} 1220 990 0 0 {name=l202 lab=vss}
C {lab_pin.sym} 1180 960 0 0 {name=l203 lab=ph2_b}
C {lab_pin.sym} 1220 960 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 960 0 0 {name=MP13 W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 930 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 1420 990 0 0 {name=l206 lab=ph2}
C {lab_pin.sym} 1380 960 0 0 {name=l207 lab=ph2_b}
C {lab_pin.sym} 1420 960 0 0 {name=l208 lab=vdd}
T {pulse buffer for 50 fF} 0 1110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MN14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l209 lab=pulse_b}
C {lab_pin.sym} 20 1230 0 0 {name=l210 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l211 lab=late2}
C {lab_pin.sym} 20 1200 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=MP14 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 220 1230 0 0 {name=l214 lab=pulse_b}
C {lab_pin.sym} 180 1200 0 0 {name=l215 lab=late2}
C {lab_pin.sym} 220 1200 0 0 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MN15 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l217 lab=pulse}
C {lab_pin.sym} 420 1230 0 0 {name=l218 lab=vss}
C {lab_pin.sym} 380 1200 0 0 {name=l219 lab=pulse_b}
C {lab_pin.sym} 420 1200 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MP15 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 620 1230 0 0 {name=l222 lab=pulse}
C {lab_pin.sym} 580 1200 0 0 {name=l223 lab=pulse_b}
C {lab_pin.sym} 620 1200 0 0 {name=l224 lab=vdd}
T {dump timer, 50 nA into MIM and gate oxide from the opening of ph1} 0 1350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=MP16 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 20 1470 0 0 {name=l226 lab=ramp}
C {lab_pin.sym} -20 1440 0 0 {name=l227 lab=vbp}
C {lab_pin.sym} 20 1440 0 0 {name=l228 lab=vdd}
T {one bias finger} 0 1485 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1440 0 0 {name=MN16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1410 0 0 {name=l229 lab=ramp}
C {lab_pin.sym} 220 1470 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 180 1440 0 0 {name=l231 lab=ph1}
C {lab_pin.sym} 220 1440 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1440 0 0 {name=C1 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 1410 0 0 {name=l233 lab=ramp}
C {lab_pin.sym} 400 1470 0 0 {name=l234 lab=vss}
T {MIM share of the ramp} 400 1485 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1440 0 0 {name=MP17 W=4 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1410 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 620 1470 0 0 {name=l236 lab=limit}
C {lab_pin.sym} 580 1440 0 0 {name=l237 lab=vbp}
C {lab_pin.sym} 620 1440 0 0 {name=l238 lab=vdd}
T {two fingers into the limit resistor} 600 1485 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po.sym} 800 1440 0 0 {name=R1 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1410 0 0 {name=l239 lab=limit}
C {lab_pin.sym} 800 1470 0 0 {name=l240 lab=limit1}
C {lab_pin.sym} 780 1440 0 0 {name=l241 lab=vss}
T {same W as the bias resistor} 800 1485 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1440 0 0 {name=R2 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1410 0 0 {name=l242 lab=limit1}
C {lab_pin.sym} 1000 1470 0 0 {name=l243 lab=limit2}
C {lab_pin.sym} 980 1440 0 0 {name=l244 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 1440 0 0 {name=R3 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1410 0 0 {name=l245 lab=limit2}
C {lab_pin.sym} 1200 1470 0 0 {name=l246 lab=limit3}
C {lab_pin.sym} 1180 1440 0 0 {name=l247 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 1440 0 0 {name=R4 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1410 0 0 {name=l248 lab=limit3}
C {lab_pin.sym} 1400 1470 0 0 {name=l249 lab=vss}
C {lab_pin.sym} 1380 1440 0 0 {name=l250 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1440 0 0 {name=MC1 W=2.2 L=2.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1410 0 0 {name=l2009 lab=vdd}
C {lab_pin.sym} 1620 1470 0 0 {name=l2010 lab=vdd}
C {lab_pin.sym} 1580 1440 0 0 {name=l2011 lab=ramp}
C {lab_pin.sym} 1620 1440 0 0 {name=l2012 lab=vdd}
T {inverted gate, most of the ramp. The loop's own capacitance is partly not MIM (source, wiring, devices),} 1600 1485 0 0 0.12 0.12 {}
T {so an all-MIM ramp ended the dump early at low R and C} 1600 1500 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1440 0 0 {name=C4 W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2200 1410 0 0 {name=l2013 lab=limit}
C {lab_pin.sym} 2200 1470 0 0 {name=l2014 lab=vss}
T {holds the limit when the tails switch. Left bare, it fell below the ramp as ph1 opened} 2200 1485 0 0 0.12 0.12 {}
T {and ended the dump before it began} 2200 1500 0 0 0.12 0.12 {}
T {comparator tail, steered by ph1} 0 1590 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1680 0 0 {name=MP18 W=4 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1650 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 20 1710 0 0 {name=l252 lab=tail_source}
C {lab_pin.sym} -20 1680 0 0 {name=l253 lab=vbp}
C {lab_pin.sym} 20 1680 0 0 {name=l254 lab=vdd}
T {100 nA tail} 0 1725 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1680 0 0 {name=MP18A W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1650 0 0 {name=l255 lab=tail_source}
C {lab_pin.sym} 220 1710 0 0 {name=l256 lab=tail}
C {lab_pin.sym} 180 1680 0 0 {name=l257 lab=ph1}
C {lab_pin.sym} 220 1680 0 0 {name=l258 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1680 0 0 {name=MP18B W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1650 0 0 {name=l259 lab=tail_source}
C {lab_pin.sym} 420 1710 0 0 {name=l260 lab=tail_hold}
C {lab_pin.sym} 380 1680 0 0 {name=l261 lab=ph1_b}
C {lab_pin.sym} 420 1680 0 0 {name=l262 lab=vdd}
T {trip when the ramp passes the limit, PMOS pair near ground} 0 1830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=MP19A W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1890 0 0 {name=l263 lab=tail}
C {lab_pin.sym} 20 1950 0 0 {name=l264 lab=mirror}
C {lab_pin.sym} -20 1920 0 0 {name=l265 lab=ramp}
C {lab_pin.sym} 20 1920 0 0 {name=l266 lab=vdd}
T {small gate, little load on the ramp} 0 1965 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1920 0 0 {name=MP19B W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1890 0 0 {name=l267 lab=tail}
C {lab_pin.sym} 220 1950 0 0 {name=l268 lab=compared}
C {lab_pin.sym} 180 1920 0 0 {name=l269 lab=limit}
C {lab_pin.sym} 220 1920 0 0 {name=l270 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1920 0 0 {name=MN19A W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1890 0 0 {name=l271 lab=mirror}
C {lab_pin.sym} 420 1950 0 0 {name=l272 lab=vss}
C {lab_pin.sym} 380 1920 0 0 {name=l273 lab=mirror}
C {lab_pin.sym} 420 1920 0 0 {name=l274 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1920 0 0 {name=MN19B W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1890 0 0 {name=l275 lab=compared}
C {lab_pin.sym} 620 1950 0 0 {name=l276 lab=vss}
C {lab_pin.sym} 580 1920 0 0 {name=l277 lab=mirror}
C {lab_pin.sym} 620 1920 0 0 {name=l278 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1920 0 0 {name=MN19R W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1890 0 0 {name=l279 lab=compared}
C {lab_pin.sym} 820 1950 0 0 {name=l280 lab=vss}
C {lab_pin.sym} 780 1920 0 0 {name=l281 lab=ph1}
C {lab_pin.sym} 820 1920 0 0 {name=l282 lab=vss}
T {clears the first stage while ph1 is closed} 800 1965 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1920 0 0 {name=MN20 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1890 0 0 {name=l283 lab=tripped_b}
C {lab_pin.sym} 1020 1950 0 0 {name=l284 lab=vss}
C {lab_pin.sym} 980 1920 0 0 {name=l285 lab=compared}
C {lab_pin.sym} 1020 1920 0 0 {name=l286 lab=vss}
T {small gate keeps the first stage fast} 1000 1965 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1920 0 0 {name=MP20 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1890 0 0 {name=l287 lab=vdd}
C {lab_pin.sym} 1220 1950 0 0 {name=l288 lab=tripped_b}
C {lab_pin.sym} 1180 1920 0 0 {name=l289 lab=vbp}
C {lab_pin.sym} 1220 1920 0 0 {name=l290 lab=vdd}
T {50 nA pull-up} 1200 1965 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1920 0 0 {name=MP20R W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1890 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} 1420 1950 0 0 {name=l292 lab=tripped_b}
C {lab_pin.sym} 1380 1920 0 0 {name=l293 lab=ph1_b}
C {lab_pin.sym} 1420 1920 0 0 {name=l294 lab=vdd}
T {rearms while ph1 is closed} 1400 1965 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1920 0 0 {name=MP21A W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1890 0 0 {name=l295 lab=vdd}
C {lab_pin.sym} 1620 1950 0 0 {name=l296 lab=tripped_stack}
C {lab_pin.sym} 1580 1920 0 0 {name=l297 lab=ph1}
C {lab_pin.sym} 1620 1920 0 0 {name=l298 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1920 0 0 {name=MP21B W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1890 0 0 {name=l299 lab=tripped_stack}
C {lab_pin.sym} 1820 1950 0 0 {name=l300 lab=tripped}
C {lab_pin.sym} 1780 1920 0 0 {name=l301 lab=tripped_b}
C {lab_pin.sym} 1820 1920 0 0 {name=l302 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1920 0 0 {name=MN21A W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1890 0 0 {name=l303 lab=tripped}
C {lab_pin.sym} 2020 1950 0 0 {name=l304 lab=vss}
C {lab_pin.sym} 1980 1920 0 0 {name=l305 lab=ph1}
C {lab_pin.sym} 2020 1920 0 0 {name=l306 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1920 0 0 {name=MN21B W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1890 0 0 {name=l307 lab=tripped}
C {lab_pin.sym} 2220 1950 0 0 {name=l308 lab=tripped_starve}
C {lab_pin.sym} 2180 1920 0 0 {name=l309 lab=tripped_b}
C {lab_pin.sym} 2220 1920 0 0 {name=l310 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1920 0 0 {name=MN21T W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1890 0 0 {name=l311 lab=tripped_starve}
C {lab_pin.sym} 2420 1950 0 0 {name=l312 lab=vss}
C {lab_pin.sym} 2380 1920 0 0 {name=l313 lab=bias_gap}
C {lab_pin.sym} 2420 1920 0 0 {name=l314 lab=vss}
T {50 nA caps the crossbar on the slow edge} 2400 1965 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1920 0 0 {name=MN22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1890 0 0 {name=l315 lab=done_b}
C {lab_pin.sym} 2620 1950 0 0 {name=l316 lab=vss}
C {lab_pin.sym} 2580 1920 0 0 {name=l317 lab=tripped}
C {lab_pin.sym} 2620 1920 0 0 {name=l318 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1920 0 0 {name=MP22 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1890 0 0 {name=l319 lab=vdd}
C {lab_pin.sym} 2820 1950 0 0 {name=l320 lab=done_b}
C {lab_pin.sym} 2780 1920 0 0 {name=l321 lab=tripped}
C {lab_pin.sym} 2820 1920 0 0 {name=l322 lab=vdd}
T {precharge hold-off, 50 nA into a MIM cap from the closing of ph1} 0 2070 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2160 0 0 {name=MP23 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l323 lab=vdd}
C {lab_pin.sym} 20 2190 0 0 {name=l324 lab=hold}
C {lab_pin.sym} -20 2160 0 0 {name=l325 lab=vbp}
C {lab_pin.sym} 20 2160 0 0 {name=l326 lab=vdd}
T {one bias finger} 0 2205 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2160 0 0 {name=MN24 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2130 0 0 {name=l327 lab=hold}
C {lab_pin.sym} 220 2190 0 0 {name=l328 lab=vss}
C {lab_pin.sym} 180 2160 0 0 {name=l329 lab=ph1_b}
C {lab_pin.sym} 220 2160 0 0 {name=l330 lab=vss}
T {shunt reset, a series switch would dump its drain charge on the ramp} 200 2205 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2160 0 0 {name=C2 W=1.9 L=1.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 2130 0 0 {name=l331 lab=hold}
C {lab_pin.sym} 400 2190 0 0 {name=l332 lab=vss}
T {sets the hold-off with the limit} 400 2205 0 0 0.12 0.12 {}
T {trip when the hold ramp passes the same limit} 0 2310 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MP25A W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l333 lab=tail_hold}
C {lab_pin.sym} 20 2430 0 0 {name=l334 lab=mirror_hold}
C {lab_pin.sym} -20 2400 0 0 {name=l335 lab=hold}
C {lab_pin.sym} 20 2400 0 0 {name=l336 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 2400 0 0 {name=MP25B W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2370 0 0 {name=l337 lab=tail_hold}
C {lab_pin.sym} 220 2430 0 0 {name=l338 lab=compared_hold}
C {lab_pin.sym} 180 2400 0 0 {name=l339 lab=limit}
C {lab_pin.sym} 220 2400 0 0 {name=l340 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=MN25A W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l341 lab=mirror_hold}
C {lab_pin.sym} 420 2430 0 0 {name=l342 lab=vss}
C {lab_pin.sym} 380 2400 0 0 {name=l343 lab=mirror_hold}
C {lab_pin.sym} 420 2400 0 0 {name=l344 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 2400 0 0 {name=MN25B W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2370 0 0 {name=l345 lab=compared_hold}
C {lab_pin.sym} 620 2430 0 0 {name=l346 lab=vss}
C {lab_pin.sym} 580 2400 0 0 {name=l347 lab=mirror_hold}
C {lab_pin.sym} 620 2400 0 0 {name=l348 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=MN25R W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=l349 lab=compared_hold}
C {lab_pin.sym} 820 2430 0 0 {name=l350 lab=vss}
C {lab_pin.sym} 780 2400 0 0 {name=l351 lab=ph1_b}
C {lab_pin.sym} 820 2400 0 0 {name=l352 lab=vss}
T {clears the first stage while ph1 is open} 800 2445 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2400 0 0 {name=MN26 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2370 0 0 {name=l353 lab=held_b}
C {lab_pin.sym} 1020 2430 0 0 {name=l354 lab=vss}
C {lab_pin.sym} 980 2400 0 0 {name=l355 lab=compared_hold}
C {lab_pin.sym} 1020 2400 0 0 {name=l356 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2400 0 0 {name=MP26 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l357 lab=vdd}
C {lab_pin.sym} 1220 2430 0 0 {name=l358 lab=held_source}
C {lab_pin.sym} 1180 2400 0 0 {name=l359 lab=vbp}
C {lab_pin.sym} 1220 2400 0 0 {name=l360 lab=vdd}
T {50 nA pull-up, off once ready} 1200 2445 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2400 0 0 {name=MP26S W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2370 0 0 {name=l361 lab=held_source}
C {lab_pin.sym} 1420 2430 0 0 {name=l362 lab=held_b}
C {lab_pin.sym} 1380 2400 0 0 {name=l363 lab=ready}
C {lab_pin.sym} 1420 2400 0 0 {name=l364 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2400 0 0 {name=MP26R W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 0 {name=l365 lab=vdd}
C {lab_pin.sym} 1620 2430 0 0 {name=l366 lab=held_b}
C {lab_pin.sym} 1580 2400 0 0 {name=l367 lab=ph1}
C {lab_pin.sym} 1620 2400 0 0 {name=l368 lab=vdd}
T {rearms while ph1 is open} 1600 2445 0 0 0.12 0.12 {}
T {ready once ph1 is closed and the hold-off is over} 0 2550 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2640 0 0 {name=MP27A W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2610 0 0 {name=l369 lab=vdd}
C {lab_pin.sym} 20 2670 0 0 {name=l370 lab=ready_stack}
C {lab_pin.sym} -20 2640 0 0 {name=l371 lab=held_b}
C {lab_pin.sym} 20 2640 0 0 {name=l372 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 2640 0 0 {name=MP27B W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2610 0 0 {name=l373 lab=ready_stack}
C {lab_pin.sym} 220 2670 0 0 {name=l374 lab=ready}
C {lab_pin.sym} 180 2640 0 0 {name=l375 lab=ph1_b}
C {lab_pin.sym} 220 2640 0 0 {name=l376 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 2640 0 0 {name=MN27A W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2610 0 0 {name=l377 lab=ready}
C {lab_pin.sym} 420 2670 0 0 {name=l378 lab=vss}
C {lab_pin.sym} 380 2640 0 0 {name=l379 lab=held_b}
C {lab_pin.sym} 420 2640 0 0 {name=l380 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 2640 0 0 {name=MN27B W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2610 0 0 {name=l381 lab=ready}
C {lab_pin.sym} 620 2670 0 0 {name=l382 lab=vss}
C {lab_pin.sym} 580 2640 0 0 {name=l383 lab=ph1_b}
C {lab_pin.sym} 620 2640 0 0 {name=l384 lab=vss}
T {idle memory, spent stays charged from the trip to the next request} 0 2790 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2880 0 0 {name=MP28 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2850 0 0 {name=l393 lab=vdd}
C {lab_pin.sym} 20 2910 0 0 {name=l394 lab=spent}
C {lab_pin.sym} -20 2880 0 0 {name=l395 lab=done_b}
C {lab_pin.sym} 20 2880 0 0 {name=l396 lab=vdd}
T {charges spent once tripped} 0 2925 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2880 0 0 {name=MN29 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2850 0 0 {name=l397 lab=armed}
C {lab_pin.sym} 220 2910 0 0 {name=l398 lab=vss}
C {lab_pin.sym} 180 2880 0 0 {name=l399 lab=spent}
C {lab_pin.sym} 220 2880 0 0 {name=l400 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2880 0 0 {name=MP29 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2850 0 0 {name=l401 lab=vdd}
C {lab_pin.sym} 420 2910 0 0 {name=l402 lab=armed}
C {lab_pin.sym} 380 2880 0 0 {name=l403 lab=spent}
C {lab_pin.sym} 420 2880 0 0 {name=l404 lab=vdd}
T {armed while spent is empty} 200 2925 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2880 0 0 {name=MN30 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2850 0 0 {name=l405 lab=set}
C {lab_pin.sym} 620 2910 0 0 {name=l406 lab=vss}
C {lab_pin.sym} 580 2880 0 0 {name=l407 lab=set_b}
C {lab_pin.sym} 620 2880 0 0 {name=l408 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 2880 0 0 {name=MP30 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2850 0 0 {name=l409 lab=vdd}
C {lab_pin.sym} 820 2910 0 0 {name=l410 lab=set}
C {lab_pin.sym} 780 2880 0 0 {name=l411 lab=set_b}
C {lab_pin.sym} 820 2880 0 0 {name=l412 lab=vdd}
T {drives the spent reset} 600 2925 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2880 0 0 {name=MN31 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2850 0 0 {name=l413 lab=spent}
C {lab_pin.sym} 1020 2910 0 0 {name=l414 lab=vss}
C {lab_pin.sym} 980 2880 0 0 {name=l415 lab=set}
C {lab_pin.sym} 1020 2880 0 0 {name=l416 lab=vss}
T {only a request empties spent, it must arm run_b before ph1 opens} 1000 2925 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2880 0 0 {name=MP31 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2850 0 0 {name=l417 lab=vdd}
C {lab_pin.sym} 1220 2910 0 0 {name=l418 lab=spent}
C {lab_pin.sym} 1180 2880 0 0 {name=l419 lab=armed}
C {lab_pin.sym} 1220 2880 0 0 {name=l420 lab=vdd}
T {weak keeper against leakage through long idle} 1200 2925 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2880 0 0 {name=C3 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 2850 0 0 {name=l421 lab=spent}
C {lab_pin.sym} 1400 2910 0 0 {name=l422 lab=vss}
T {only request or trip move spent, never the run loop} 1400 2925 0 0 0.12 0.12 {}
T {own nfet bias, so the switched tails kick this node and not vbn, which biases the OTA and the comparator} 0 3030 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3120 0 0 {name=MP32 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3090 0 0 {name=l2001 lab=vdd}
C {lab_pin.sym} -20 3120 0 0 {name=l2002 lab=vbp}
C {lab_pin.sym} 20 3150 0 0 {name=l2003 lab=bias_gap}
C {lab_pin.sym} 20 3120 0 0 {name=l2004 lab=vdd}
T {one bias finger, 50 nA} 0 3165 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3120 0 0 {name=MN32 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3090 0 0 {name=l2005 lab=bias_gap}
C {lab_pin.sym} 180 3120 0 0 {name=l2006 lab=bias_gap}
C {lab_pin.sym} 220 3150 0 0 {name=l2007 lab=vss}
C {lab_pin.sym} 220 3120 0 0 {name=l2008 lab=vss}
T {one bias unit, the tails mirror it} 200 3165 0 0 0.12 0.12 {}
