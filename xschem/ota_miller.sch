v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -600 -360 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -600 -320 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -600 -280 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -600 -240 0 0 {name=p5 lab=senp}
C {devices/ipin.sym} -600 -200 0 0 {name=p6 lab=senn}
C {devices/iopin.sym} -600 -160 0 0 {name=p7 lab=ib}
C {devices/iopin.sym} -600 -120 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -600 -80 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M16 W=4 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 lab=ib}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
T {diode, two 0.5 uA units} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=M5 W=4 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l6 lab=tail}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l7 lab=ib}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l8 lab=vdd}
T {1 uA tail, two units} 460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -400 0 0 {name=M15 W=4 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l10 lab=cmtail}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l11 lab=ib}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l12 lab=vdd}
T {1 uA cmfb tail, two units} 860 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -400 0 0 {name=M8 W=4 L=2 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l14 lab=outp}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l15 lab=ib}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l16 lab=vdd}
T {1.5 uA, three units} 1260 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -400 0 0 {name=M9 W=4 L=2 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -430 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1620 -370 0 0 {name=l18 lab=outn}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l19 lab=ib}
C {devices/lab_pin.sym} 1620 -400 0 0 {name=l20 lab=vdd}
T {1.5 uA, three units} 1660 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -100 0 0 {name=M1 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l21 lab=tail}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l22 lab=drvp}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l23 lab=inp}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l24 lab=tail}
T {weak inversion, bulk on the source for headroom} 460 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -100 0 0 {name=M2 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l25 lab=tail}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l26 lab=drvn}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l27 lab=inn}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l28 lab=tail}
T {weak inversion, bulk on the source for headroom} 860 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M3 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l29 lab=drvp}
C {devices/lab_pin.sym} 420 230 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 380 200 0 0 {name=l31 lab=cmc}
C {devices/lab_pin.sym} 420 200 0 0 {name=l32 lab=vss}
T {long for gain} 460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M4 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l33 lab=drvn}
C {devices/lab_pin.sym} 820 230 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 780 200 0 0 {name=l35 lab=cmc}
C {devices/lab_pin.sym} 820 200 0 0 {name=l36 lab=vss}
T {long for gain} 860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M6 W=6 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l37 lab=outp}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l39 lab=drvp}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l40 lab=vss}
T {weak inversion for gm} 1260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M7 W=6 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l41 lab=outn}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l43 lab=drvn}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l44 lab=vss}
T {weak inversion for gm} 1660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 500 0 0 {name=R1 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l45 lab=drvp}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l46 lab=zp}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l47 lab=vss}
T {300 kohm, zero near the loop crossover} 1240 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 800 0 0 {name=C1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l48 lab=zp}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l49 lab=outp}
T {0.46 pF, loop crossover 1.3 MHz when drawn} 1240 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 500 0 0 {name=R2 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 470 0 0 {name=l50 lab=drvn}
C {devices/lab_pin.sym} 1600 530 0 0 {name=l51 lab=zn}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l52 lab=vss}
T {300 kohm, zero near the loop crossover} 1640 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 800 0 0 {name=C2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 770 0 0 {name=l53 lab=zn}
C {devices/lab_pin.sym} 1600 830 0 0 {name=l54 lab=outn}
T {0.46 pF, loop crossover 1.3 MHz when drawn} 1640 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 -100 0 0 {name=R3 W=0.35 L=2000 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -130 0 0 {name=l55 lab=senp}
C {devices/lab_pin.sym} 2000 -70 0 0 {name=l56 lab=cms}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l57 lab=vss}
T {2 Mohm, light load on the outputs} 2040 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 -100 0 0 {name=R4 W=0.35 L=2000 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -130 0 0 {name=l58 lab=senn}
C {devices/lab_pin.sym} 2400 -70 0 0 {name=l59 lab=cms}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l60 lab=vss}
T {2 Mohm, light load on the outputs} 2440 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 200 0 0 {name=C3 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 170 0 0 {name=l61 lab=cms}
C {devices/lab_pin.sym} 2000 230 0 0 {name=l62 lab=senp}
T {0.35 pF, bypasses the resistor body} 2040 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 200 0 0 {name=C4 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 170 0 0 {name=l63 lab=cms}
C {devices/lab_pin.sym} 2400 230 0 0 {name=l64 lab=senn}
T {0.35 pF, bypasses the resistor body} 2440 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 500 0 0 {name=M10 W=2 L=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 0 {name=l65 lab=cmtail}
C {devices/lab_pin.sym} 2020 530 0 0 {name=l66 lab=cmc}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l67 lab=cms}
C {devices/lab_pin.sym} 2020 500 0 0 {name=l68 lab=cmtail}
T {same width as M11 and M12 because narrow devices shift vth} 2060 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 500 0 0 {name=M11 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 470 0 0 {name=l69 lab=cmtail}
C {devices/lab_pin.sym} 2420 530 0 0 {name=l70 lab=cmd}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l71 lab=inp}
C {devices/lab_pin.sym} 2420 500 0 0 {name=l72 lab=cmtail}
T {half of the reference side, bulk on the source} 2460 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 500 0 0 {name=M12 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 470 0 0 {name=l73 lab=cmtail}
C {devices/lab_pin.sym} 2820 530 0 0 {name=l74 lab=cmd}
C {devices/lab_pin.sym} 2780 500 0 0 {name=l75 lab=inn}
C {devices/lab_pin.sym} 2820 500 0 0 {name=l76 lab=cmtail}
T {half of the reference side, bulk on the source} 2860 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=M13 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l77 lab=cmc}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l79 lab=cmc}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l80 lab=vss}
T {matches the loads} 2060 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=M14 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 0 {name=l81 lab=cmd}
C {devices/lab_pin.sym} 2420 830 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l83 lab=cmd}
C {devices/lab_pin.sym} 2420 800 0 0 {name=l84 lab=vss}
T {balances the drains} 2460 780 0 0 0.2 0.2 {}
