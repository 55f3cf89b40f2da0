v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -800 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -800 -360 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -800 -320 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -800 -280 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -800 -240 0 0 {name=p5 lab=senp}
C {devices/ipin.sym} -800 -200 0 0 {name=p6 lab=senn}
C {devices/iopin.sym} -800 -160 0 0 {name=p7 lab=ib}
C {devices/iopin.sym} -800 -120 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -800 -80 0 0 {name=p9 lab=vss}
T {mirror from ib, 1 uA units} -400 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -500 0 0 {name=M1 W=10 L=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -380 -530 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -380 -470 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} -420 -500 0 0 {name=l3 lab=ib}
C {devices/lab_pin.sym} -380 -500 0 0 {name=l4 lab=vdd}
T {ib diode, 2 units} -360 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -500 0 0 {name=M2 W=10 L=5 nf=1 mult=36 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -530 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -80 -470 0 0 {name=l6 lab=tail}
C {devices/lab_pin.sym} -120 -500 0 0 {name=l7 lab=ib}
C {devices/lab_pin.sym} -80 -500 0 0 {name=l8 lab=vdd}
T {tail, 36 units} -60 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -500 0 0 {name=M3 W=10 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -530 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 220 -470 0 0 {name=l10 lab=vbc}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l11 lab=ib}
C {devices/lab_pin.sym} 220 -500 0 0 {name=l12 lab=vdd}
T {load bias, 1 unit} 240 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -500 0 0 {name=M4 W=10 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -530 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 520 -470 0 0 {name=l14 lab=cmtail}
C {devices/lab_pin.sym} 480 -500 0 0 {name=l15 lab=ib}
C {devices/lab_pin.sym} 520 -500 0 0 {name=l16 lab=vdd}
T {cmfb tail, 1 unit} 540 -460 0 0 0.2 0.2 {}
T {input pair, bias-cell unit} -400 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -200 0 0 {name=M5 W=20 L=4.2 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -380 -230 0 0 {name=l17 lab=tail}
C {devices/lab_pin.sym} -380 -170 0 0 {name=l18 lab=outn}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l19 lab=inp}
C {devices/lab_pin.sym} -380 -200 0 0 {name=l20 lab=vdd}
T {12 units each} -360 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -200 0 0 {name=M6 W=20 L=4.2 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -230 0 0 {name=l21 lab=tail}
C {devices/lab_pin.sym} -80 -170 0 0 {name=l22 lab=outp}
C {devices/lab_pin.sym} -120 -200 0 0 {name=l23 lab=inn}
C {devices/lab_pin.sym} -80 -200 0 0 {name=l24 lab=vdd}
T {cascodes} -400 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 100 0 0 {name=M7 W=5 L=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -380 70 0 0 {name=l25 lab=outn}
C {devices/lab_pin.sym} -380 130 0 0 {name=l26 lab=xn}
C {devices/lab_pin.sym} -420 100 0 0 {name=l27 lab=vbc}
C {devices/lab_pin.sym} -380 100 0 0 {name=l28 lab=vss}
T {8 units each} -360 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 100 0 0 {name=M8 W=5 L=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 70 0 0 {name=l29 lab=outp}
C {devices/lab_pin.sym} -80 130 0 0 {name=l30 lab=xp}
C {devices/lab_pin.sym} -120 100 0 0 {name=l31 lab=vbc}
C {devices/lab_pin.sym} -80 100 0 0 {name=l32 lab=vss}
T {loads, W = 4 L = 20 units} -400 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 300 0 0 {name=M9 W=4 L=20 nf=1 mult=14 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 270 0 0 {name=l33 lab=xn}
C {devices/lab_pin.sym} -380 330 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} -420 300 0 0 {name=l35 lab=vbn}
C {devices/lab_pin.sym} -380 300 0 0 {name=l36 lab=vss}
T {14 units each} -360 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 300 0 0 {name=M10 W=4 L=20 nf=1 mult=14 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 270 0 0 {name=l37 lab=xp}
C {devices/lab_pin.sym} -80 330 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} -120 300 0 0 {name=l39 lab=vbn}
C {devices/lab_pin.sym} -80 300 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M11 W=4 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l41 lab=vbn}
C {devices/lab_pin.sym} 220 330 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 180 300 0 0 {name=l43 lab=vbn}
C {devices/lab_pin.sym} 220 300 0 0 {name=l44 lab=vss}
T {one load unit} 240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 100 0 0 {name=R3 W=0.35 L=100.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 70 0 0 {name=l45 lab=vbc}
C {devices/lab_pin.sym} 200 130 0 0 {name=l46 lab=vbn}
C {devices/lab_pin.sym} 180 100 0 0 {name=l47 lab=vss}
T {sets the load vds margin} 230 140 0 0 0.2 0.2 {}
T {common-mode feedback} 500 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -200 0 0 {name=M12 W=4 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l48 lab=cmtail}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l49 lab=cma}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l50 lab=cms}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l51 lab=vdd}
T {sense, 2 units} 540 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=M13 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l52 lab=cmtail}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l53 lab=cmb}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l54 lab=cmr}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l55 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -200 0 0 {name=M14 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -230 0 0 {name=l56 lab=cmtail}
C {devices/lab_pin.sym} 1120 -170 0 0 {name=l57 lab=cmb}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l58 lab=cmr}
C {devices/lab_pin.sym} 1120 -200 0 0 {name=l59 lab=vdd}
T {reference, 2 units} 1140 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M15 W=4 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l60 lab=cma}
C {devices/lab_pin.sym} 520 130 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 480 100 0 0 {name=l62 lab=cma}
C {devices/lab_pin.sym} 520 100 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M16 W=4 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l64 lab=cmb}
C {devices/lab_pin.sym} 820 130 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 780 100 0 0 {name=l66 lab=cmb}
C {devices/lab_pin.sym} 820 100 0 0 {name=l67 lab=vss}
T {load units} 840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M17 W=4 L=20 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l68 lab=xn}
C {devices/lab_pin.sym} 520 330 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 480 300 0 0 {name=l70 lab=cmb}
C {devices/lab_pin.sym} 520 300 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M18 W=4 L=20 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l72 lab=xp}
C {devices/lab_pin.sym} 820 330 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 780 300 0 0 {name=l74 lab=cmb}
C {devices/lab_pin.sym} 820 300 0 0 {name=l75 lab=vss}
T {8 load units each side} 840 340 0 0 0.2 0.2 {}
T {output sensed at 2/3} 1100 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 100 0 0 {name=R1 W=0.35 L=2000 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 70 0 0 {name=l76 lab=senp}
C {devices/lab_pin.sym} 1100 130 0 0 {name=l77 lab=cms}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 100 0 0 {name=R2 W=0.35 L=2000 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 70 0 0 {name=l79 lab=senn}
C {devices/lab_pin.sym} 1300 130 0 0 {name=l80 lab=cms}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 100 0 0 {name=R4 W=0.35 L=2000 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 70 0 0 {name=l82 lab=cms}
C {devices/lab_pin.sym} 1500 130 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 300 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l85 lab=cms}
C {devices/lab_pin.sym} 1100 330 0 0 {name=l86 lab=senp}
T {bypass sense poles} 1130 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 300 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l87 lab=cms}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l88 lab=senn}
T {reference 0.32 vdd} 1700 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 100 0 0 {name=R5 W=0.35 L=2000 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 70 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1700 130 0 0 {name=l90 lab=cmr}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1900 100 0 0 {name=R6 W=0.35 L=941 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 70 0 0 {name=l92 lab=cmr}
C {devices/lab_pin.sym} 1900 130 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l94 lab=vss}
T {centres the output between the pair and the load stack limits, which sit about equally far from vdd and vss} 1700 160 0 0 0.2 0.2 {}
