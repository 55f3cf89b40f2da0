v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=drive}
C {devices/iopin.sym} -600 -360 0 0 {name=p2 lab=outp}
C {devices/iopin.sym} -600 -320 0 0 {name=p3 lab=outn}
C {devices/iopin.sym} -600 -280 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -600 -240 0 0 {name=p5 lab=vss}
T {drive splitter} -400 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -400 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -430 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -420 -400 0 0 {name=l2 lab=drive}
C {devices/lab_pin.sym} -380 -370 0 0 {name=l3 lab=drive_b}
C {devices/lab_pin.sym} -380 -400 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 -300 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -330 0 0 {name=l5 lab=drive_b}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l6 lab=drive}
C {devices/lab_pin.sym} -380 -270 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -380 -300 0 0 {name=l8 lab=vss}
T {small, input load only} -340 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -400 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -430 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -220 -400 0 0 {name=l10 lab=drive_b}
C {devices/lab_pin.sym} -180 -370 0 0 {name=l11 lab=drive_d}
C {devices/lab_pin.sym} -180 -400 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 -300 0 0 {name=M4 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -330 0 0 {name=l13 lab=drive_d}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l14 lab=drive_b}
C {devices/lab_pin.sym} -180 -270 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} -180 -300 0 0 {name=l16 lab=vss}
T {one stage of delay, so the two drivers see their inputs about 50 ps apart} -140 -350 0 0 0.2 0.2 {}
T {bridge drivers} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M5 W=12 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l18 lab=drive_b}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l19 lab=dp}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M6 W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l21 lab=dp}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l22 lab=drive_b}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l24 lab=vss}
T {ron near 0.3 % of r, equal up and down} 60 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M7 W=12 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l26 lab=drive_d}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l27 lab=dn}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=M8 W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l29 lab=dn}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l30 lab=drive_d}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l32 lab=vss}
T {half bridge p: series r and c, parallel c, output r} -400 -100 0 0 0.3 0.3 {}
T {each r is 5 x 470 squares of n+ poly at w = 1, about 120 kohm} -400 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} -400 0 0 0 {name=R1 W=1 L=470 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l33 lab=dp}
C {devices/lab_pin.sym} -400 30 0 0 {name=l34 lab=sp1}
C {sky130_fd_pr/res_generic_po.sym} -300 0 0 0 {name=R2 W=1 L=470 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l35 lab=sp1}
C {devices/lab_pin.sym} -300 30 0 0 {name=l36 lab=sp2}
C {sky130_fd_pr/res_generic_po.sym} -200 0 0 0 {name=R3 W=1 L=470 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l37 lab=sp2}
C {devices/lab_pin.sym} -200 30 0 0 {name=l38 lab=sp3}
C {sky130_fd_pr/res_generic_po.sym} -100 0 0 0 {name=R4 W=1 L=470 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -100 -30 0 0 {name=l39 lab=sp3}
C {devices/lab_pin.sym} -100 30 0 0 {name=l40 lab=sp4}
C {sky130_fd_pr/res_generic_po.sym} 0 0 0 0 {name=R5 W=1 L=470 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l41 lab=sp4}
C {devices/lab_pin.sym} 0 30 0 0 {name=l42 lab=ap}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=C1 model=cap_mim_m3_1 W=15.15 L=15.15 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l43 lab=ap}
C {devices/lab_pin.sym} 100 30 0 0 {name=l44 lab=xp}
T {series c 2.41 pF as four 17.2 um units, re-centred with the parasitics; bottom plate on the output node} 130 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=C2 model=cap_mim_m3_1 W=15.15 L=15.15 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 200 70 0 0 {name=l45 lab=xp}
C {devices/lab_pin.sym} 200 130 0 0 {name=l46 lab=vss}
T {parallel c, equal to the series c, four units} 230 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} -400 200 0 0 {name=R6 W=1 L=470 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 170 0 0 {name=l47 lab=xp}
C {devices/lab_pin.sym} -400 230 0 0 {name=l48 lab=op1}
C {sky130_fd_pr/res_generic_po.sym} -300 200 0 0 {name=R7 W=1 L=470 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 170 0 0 {name=l49 lab=op1}
C {devices/lab_pin.sym} -300 230 0 0 {name=l50 lab=op2}
C {sky130_fd_pr/res_generic_po.sym} -200 200 0 0 {name=R8 W=1 L=470 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 170 0 0 {name=l51 lab=op2}
C {devices/lab_pin.sym} -200 230 0 0 {name=l52 lab=op3}
C {sky130_fd_pr/res_generic_po.sym} -100 200 0 0 {name=R9 W=1 L=470 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -100 170 0 0 {name=l53 lab=op3}
C {devices/lab_pin.sym} -100 230 0 0 {name=l54 lab=op4}
C {sky130_fd_pr/res_generic_po.sym} 0 200 0 0 {name=R10 W=1 L=470 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l55 lab=op4}
C {devices/lab_pin.sym} 0 230 0 0 {name=l56 lab=outp}
T {half bridge n, driven in antiphase} -400 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_po.sym} -400 500 0 0 {name=R11 W=1 L=470 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 470 0 0 {name=l57 lab=dn}
C {devices/lab_pin.sym} -400 530 0 0 {name=l58 lab=sn1}
C {sky130_fd_pr/res_generic_po.sym} -300 500 0 0 {name=R12 W=1 L=470 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 470 0 0 {name=l59 lab=sn1}
C {devices/lab_pin.sym} -300 530 0 0 {name=l60 lab=sn2}
C {sky130_fd_pr/res_generic_po.sym} -200 500 0 0 {name=R13 W=1 L=470 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 470 0 0 {name=l61 lab=sn2}
C {devices/lab_pin.sym} -200 530 0 0 {name=l62 lab=sn3}
C {sky130_fd_pr/res_generic_po.sym} -100 500 0 0 {name=R14 W=1 L=470 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -100 470 0 0 {name=l63 lab=sn3}
C {devices/lab_pin.sym} -100 530 0 0 {name=l64 lab=sn4}
C {sky130_fd_pr/res_generic_po.sym} 0 500 0 0 {name=R15 W=1 L=470 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l65 lab=sn4}
C {devices/lab_pin.sym} 0 530 0 0 {name=l66 lab=an}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 500 0 0 {name=C3 model=cap_mim_m3_1 W=15.15 L=15.15 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 100 470 0 0 {name=l67 lab=an}
C {devices/lab_pin.sym} 100 530 0 0 {name=l68 lab=xn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 600 0 0 {name=C4 model=cap_mim_m3_1 W=15.15 L=15.15 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 200 570 0 0 {name=l69 lab=xn}
C {devices/lab_pin.sym} 200 630 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/res_generic_po.sym} -400 700 0 0 {name=R16 W=1 L=470 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 670 0 0 {name=l71 lab=xn}
C {devices/lab_pin.sym} -400 730 0 0 {name=l72 lab=on1}
C {sky130_fd_pr/res_generic_po.sym} -300 700 0 0 {name=R17 W=1 L=470 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 670 0 0 {name=l73 lab=on1}
C {devices/lab_pin.sym} -300 730 0 0 {name=l74 lab=on2}
C {sky130_fd_pr/res_generic_po.sym} -200 700 0 0 {name=R18 W=1 L=470 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 670 0 0 {name=l75 lab=on2}
C {devices/lab_pin.sym} -200 730 0 0 {name=l76 lab=on3}
C {sky130_fd_pr/res_generic_po.sym} -100 700 0 0 {name=R19 W=1 L=470 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -100 670 0 0 {name=l77 lab=on3}
C {devices/lab_pin.sym} -100 730 0 0 {name=l78 lab=on4}
C {sky130_fd_pr/res_generic_po.sym} 0 700 0 0 {name=R20 W=1 L=470 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 670 0 0 {name=l79 lab=on4}
C {devices/lab_pin.sym} 0 730 0 0 {name=l80 lab=outn}
