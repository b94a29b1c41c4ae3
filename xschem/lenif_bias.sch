v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta multiplier, K = 8} 0 -260 0 0 0.3 0.3 {}
T {mirror, L = 2 for output resistance} 130 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -160 0 0 {name=M1 W=8 L=2 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -190 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -160 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 120 -130 0 0 {name=l3 lab=vbn}
C {lab_pin.sym} 120 -160 0 0 {name=l4 lab=vdd}
T {diode, 4 fingers of the 50 nA unit} 330 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -160 0 0 {name=M2 W=8 L=2 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -190 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -160 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 320 -130 0 0 {name=l7 lab=vbp}
C {lab_pin.sym} 320 -160 0 0 {name=l8 lab=vdd}
T {unit device, W/L = 1 a finger keeps 50 nA in weak inversion} 130 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 20 0 0 {name=M3 W=8 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -10 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 80 20 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 120 50 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 120 20 0 0 {name=l12 lab=vss}
T {K = 8 times the unit, 32 fingers} 330 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 20 0 0 {name=M4 W=64 L=2 nf=32 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -10 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 280 20 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 320 50 0 0 {name=l15 lab=degeneration}
C {lab_pin.sym} 320 20 0 0 {name=l16 lab=vss}
T {about 350 kOhm in four segments, 0.2 uA = n UT ln(8) / R} 330 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 150 0 0 {name=R1 W=0.35 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 120 0 0 {name=l17 lab=degeneration}
C {lab_pin.sym} 300 180 0 0 {name=l18 lab=segment1}
C {lab_pin.sym} 280 150 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 150 0 0 {name=R2 W=0.35 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 120 0 0 {name=l20 lab=segment1}
C {lab_pin.sym} 400 180 0 0 {name=l21 lab=segment2}
C {lab_pin.sym} 380 150 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 150 0 0 {name=R3 W=0.35 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 120 0 0 {name=l23 lab=segment2}
C {lab_pin.sym} 500 180 0 0 {name=l24 lab=segment3}
C {lab_pin.sym} 480 150 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 150 0 0 {name=R4 W=0.35 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 120 0 0 {name=l26 lab=segment3}
C {lab_pin.sym} 600 180 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 580 150 0 0 {name=l28 lab=vss}
T {start-up} 800 -260 0 0 0.3 0.3 {}
T {The leak stack is gated by vth, so it only draws a few nA once the bias runs (about 80 nA at ff and 70 C, 1.98 V).} 800 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -160 0 0 {name=M5 W=0.5 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -190 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 780 -160 0 0 {name=l30 lab=vth}
C {lab_pin.sym} 820 -130 0 0 {name=l31 lab=leak1}
C {lab_pin.sym} 820 -160 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -60 0 0 {name=M6 W=0.5 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -90 0 0 {name=l33 lab=leak1}
C {lab_pin.sym} 780 -60 0 0 {name=l34 lab=vth}
C {lab_pin.sym} 820 -30 0 0 {name=l35 lab=leak2}
C {lab_pin.sym} 820 -60 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 40 0 0 {name=M7 W=0.5 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 10 0 0 {name=l37 lab=leak2}
C {lab_pin.sym} 780 40 0 0 {name=l38 lab=vth}
C {lab_pin.sym} 820 70 0 0 {name=l39 lab=start}
C {lab_pin.sym} 820 40 0 0 {name=l40 lab=vdd}
T {sense, 200 nA outruns the leak at every corner} 830 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 140 0 0 {name=M8 W=8 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 110 0 0 {name=l41 lab=start}
C {lab_pin.sym} 780 140 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 820 170 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 820 140 0 0 {name=l44 lab=vss}
T {kick, off once vbn is up} 1030 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 20 0 0 {name=M9 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -10 0 0 {name=l45 lab=vbp}
C {lab_pin.sym} 980 20 0 0 {name=l46 lab=start}
C {lab_pin.sym} 1020 50 0 0 {name=l47 lab=vbn}
C {lab_pin.sym} 1020 20 0 0 {name=l48 lab=vss}
T {threshold, about 0.9 V from two diodes at 50 nA} 1200 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -160 0 0 {name=M10 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -190 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1180 -160 0 0 {name=l50 lab=vbp}
C {lab_pin.sym} 1220 -130 0 0 {name=l51 lab=vth}
C {lab_pin.sym} 1220 -160 0 0 {name=l52 lab=vdd}
T {wide, weak inversion, so vth stays inside the OTA output range} 1230 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -60 0 0 {name=M11 W=16 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -90 0 0 {name=l53 lab=vth}
C {lab_pin.sym} 1180 -60 0 0 {name=l54 lab=vth}
C {lab_pin.sym} 1220 -30 0 0 {name=l55 lab=diode}
C {lab_pin.sym} 1220 -60 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 40 0 0 {name=M12 W=16 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 10 0 0 {name=l57 lab=diode}
C {lab_pin.sym} 1180 40 0 0 {name=l58 lab=diode}
C {lab_pin.sym} 1220 70 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1220 40 0 0 {name=l60 lab=vss}
C {iopin.sym} -200 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -230 0 0 {name=p2 lab=vss}
C {opin.sym} -200 -200 0 0 {name=p3 lab=vbn}
C {opin.sym} -200 -170 0 0 {name=p4 lab=vbp}
C {opin.sym} -200 -140 0 0 {name=p5 lab=vth}
