v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -400 -400 0 0 {name=p1 lab=ib_ota1}
C {devices/opin.sym} -400 -360 0 0 {name=p2 lab=ib_ota2}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=ib_comp}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=vcm}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=20 L=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=pg}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=pg}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {unit, ota pair density} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M2 W=20 L=4.2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=sr}
C {devices/lab_pin.sym} 420 30 0 0 {name=l6 lab=ng}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=pg}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {K = 8 units} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 400 -200 0 0 {name=R1 W=1 L=1400 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 400 -170 0 0 {name=l10 lab=sr}
T {rb, bridge poly at w = 1, sets gm of the pair against the bridge} 440 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M3 W=2 L=4 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l11 lab=pg}
C {devices/lab_pin.sym} 20 330 0 0 {name=l12 lab=n5}
C {devices/lab_pin.sym} -20 300 0 0 {name=l13 lab=vcn}
C {devices/lab_pin.sym} 20 300 0 0 {name=l14 lab=vss}
T {cascode, long so that its flicker stays off ng} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M4A W=2 L=20 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l15 lab=n5}
C {devices/lab_pin.sym} 20 530 0 0 {name=l16 lab=m4_1}
C {devices/lab_pin.sym} -20 500 0 0 {name=l17 lab=ng}
C {devices/lab_pin.sym} 20 500 0 0 {name=l18 lab=vss}
T {three units, 1.5 uA; four in series make an 80 um channel, since the model stops at 20 um and the flicker falls with length} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M4B W=2 L=20 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l19 lab=m4_1}
C {devices/lab_pin.sym} 20 630 0 0 {name=l20 lab=m4_2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l21 lab=ng}
C {devices/lab_pin.sym} 20 600 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M4C W=2 L=20 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l23 lab=m4_2}
C {devices/lab_pin.sym} 20 730 0 0 {name=l24 lab=m4_3}
C {devices/lab_pin.sym} -20 700 0 0 {name=l25 lab=ng}
C {devices/lab_pin.sym} 20 700 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M4D W=2 L=20 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l27 lab=m4_3}
C {devices/lab_pin.sym} 20 830 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} -20 800 0 0 {name=l29 lab=ng}
C {devices/lab_pin.sym} 20 800 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M5 W=2 L=4 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l31 lab=ng}
C {devices/lab_pin.sym} 420 330 0 0 {name=l32 lab=n3}
C {devices/lab_pin.sym} 380 300 0 0 {name=l33 lab=vcn}
C {devices/lab_pin.sym} 420 300 0 0 {name=l34 lab=vss}
T {cascode} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=M6A W=2 L=20 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 0 {name=l35 lab=n3}
C {devices/lab_pin.sym} 420 530 0 0 {name=l36 lab=m6_1}
C {devices/lab_pin.sym} 380 500 0 0 {name=l37 lab=ng}
C {devices/lab_pin.sym} 420 500 0 0 {name=l38 lab=vss}
T {three units} 440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M6B W=2 L=20 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l39 lab=m6_1}
C {devices/lab_pin.sym} 420 630 0 0 {name=l40 lab=m6_2}
C {devices/lab_pin.sym} 380 600 0 0 {name=l41 lab=ng}
C {devices/lab_pin.sym} 420 600 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=M6C W=2 L=20 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l43 lab=m6_2}
C {devices/lab_pin.sym} 420 730 0 0 {name=l44 lab=m6_3}
C {devices/lab_pin.sym} 380 700 0 0 {name=l45 lab=ng}
C {devices/lab_pin.sym} 420 700 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M6D W=2 L=20 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l47 lab=m6_3}
C {devices/lab_pin.sym} 420 830 0 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 380 800 0 0 {name=l49 lab=ng}
C {devices/lab_pin.sym} 420 800 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M7 W=7.5 L=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 820 30 0 0 {name=l52 lab=vcn}
C {devices/lab_pin.sym} 780 0 0 0 {name=l53 lab=pg}
C {devices/lab_pin.sym} 820 0 0 0 {name=l54 lab=vdd}
T {three eighths of a unit, lifts vcn clear of the stacks} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M8 W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l55 lab=vcn}
C {devices/lab_pin.sym} 820 330 0 0 {name=l56 lab=vcs}
C {devices/lab_pin.sym} 780 300 0 0 {name=l57 lab=vcn}
C {devices/lab_pin.sym} 820 300 0 0 {name=l58 lab=vss}
T {weak diode, two in series} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=M21 W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 0 {name=l59 lab=vcs}
C {devices/lab_pin.sym} 820 530 0 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 780 500 0 0 {name=l61 lab=vcn}
C {devices/lab_pin.sym} 820 500 0 0 {name=l62 lab=vss}
T {w = 0.5, since w = 0.42 at l = 20 fails the model check at ss} 840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 100 0 0 {name=R3 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l63 lab=ib_ota1}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l64 lab=sense}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l65 lab=vss}
T {sense resistor, about 50 kohm; the reference is read across it because an extracted bias renumbers its devices} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M9 W=2 L=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l66 lab=sense}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l67 lab=o_ota1}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l68 lab=vcn}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l69 lab=vss}
T {cascode} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M10A W=2 L=20 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l70 lab=o_ota1}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l71 lab=m10_1}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l72 lab=ng}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l73 lab=vss}
T {4 units, 2 uA} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M10B W=2 L=20 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l74 lab=m10_1}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l75 lab=m10_2}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l76 lab=ng}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=M10C W=2 L=20 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l78 lab=m10_2}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l79 lab=m10_3}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l80 lab=ng}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M10D W=2 L=20 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l82 lab=m10_3}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l84 lab=ng}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=M12A W=2 L=20 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 470 0 0 {name=l86 lab=ib_ota2}
C {devices/lab_pin.sym} 1620 530 0 0 {name=l87 lab=m12_1}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l88 lab=ng}
C {devices/lab_pin.sym} 1620 500 0 0 {name=l89 lab=vss}
T {2 units, 1 uA, no cascode needed for a bias} 1640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M12B W=2 L=20 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l90 lab=m12_1}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l91 lab=m12_2}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l92 lab=ng}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=M12C W=2 L=20 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l94 lab=m12_2}
C {devices/lab_pin.sym} 1620 730 0 0 {name=l95 lab=m12_3}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l96 lab=ng}
C {devices/lab_pin.sym} 1620 700 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=M12D W=2 L=20 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l98 lab=m12_3}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l100 lab=ng}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=M14A W=2 L=20 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 0 {name=l102 lab=ib_comp}
C {devices/lab_pin.sym} 2020 530 0 0 {name=l103 lab=m14_1}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l104 lab=ng}
C {devices/lab_pin.sym} 2020 500 0 0 {name=l105 lab=vss}
T {2 units, 1 uA} 2040 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=M14B W=2 L=20 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l106 lab=m14_1}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l107 lab=m14_2}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l108 lab=ng}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 700 0 0 {name=M14C W=2 L=20 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 670 0 0 {name=l110 lab=m14_2}
C {devices/lab_pin.sym} 2020 730 0 0 {name=l111 lab=m14_3}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l112 lab=ng}
C {devices/lab_pin.sym} 2020 700 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=M14D W=2 L=20 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l114 lab=m14_3}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l116 lab=ng}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=M15 W=1.875 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l119 lab=rt}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l120 lab=rg}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l121 lab=vdd}
T {tail replica, 0.2 uA/um} 2440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 300 0 0 {name=M16 W=5 L=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l122 lab=rt}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l123 lab=vcm}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l124 lab=vcm}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l125 lab=vdd}
T {pair replica, ota pair density} 2440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 0 0 0 {name=M22 W=1.25 L=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l127 lab=rg}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l128 lab=pg}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l129 lab=vdd}
T {feeds r2 only} 2840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 300 0 0 {name=R2 W=0.35 L=2400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 270 0 0 {name=l130 lab=rg}
C {devices/lab_pin.sym} 2800 330 0 0 {name=l131 lab=vcm}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l132 lab=vss}
T {r2 lifts the tail replica gate so that its vds sits 0.1 V above vdsat} 2840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=M17A W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l133 lab=vcm}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l134 lab=m17_1}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l135 lab=ng}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l136 lab=vss}
T {one unit, 0.5 uA} 2440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 700 0 0 {name=M17B W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 670 0 0 {name=l137 lab=m17_1}
C {devices/lab_pin.sym} 2420 730 0 0 {name=l138 lab=m17_2}
C {devices/lab_pin.sym} 2380 700 0 0 {name=l139 lab=ng}
C {devices/lab_pin.sym} 2420 700 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=M17C W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 0 {name=l141 lab=m17_2}
C {devices/lab_pin.sym} 2420 830 0 0 {name=l142 lab=m17_3}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l143 lab=ng}
C {devices/lab_pin.sym} 2420 800 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=M17D W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 870 0 0 {name=l145 lab=m17_3}
C {devices/lab_pin.sym} 2420 930 0 0 {name=l146 lab=vss}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l147 lab=ng}
C {devices/lab_pin.sym} 2420 900 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=M18 W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l150 lab=su}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l151 lab=ng}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l152 lab=vdd}
T {weak pull-up, gate on ng so it draws almost nothing once the core runs} 3240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 300 0 0 {name=M19A W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 270 0 0 {name=l153 lab=su}
C {devices/lab_pin.sym} 3220 330 0 0 {name=l154 lab=m19_1}
C {devices/lab_pin.sym} 3180 300 0 0 {name=l155 lab=ng}
C {devices/lab_pin.sym} 3220 300 0 0 {name=l156 lab=vss}
T {senses core current} 3240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 400 0 0 {name=M19B W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 370 0 0 {name=l157 lab=m19_1}
C {devices/lab_pin.sym} 3220 430 0 0 {name=l158 lab=m19_2}
C {devices/lab_pin.sym} 3180 400 0 0 {name=l159 lab=ng}
C {devices/lab_pin.sym} 3220 400 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 500 0 0 {name=M19C W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 470 0 0 {name=l161 lab=m19_2}
C {devices/lab_pin.sym} 3220 530 0 0 {name=l162 lab=m19_3}
C {devices/lab_pin.sym} 3180 500 0 0 {name=l163 lab=ng}
C {devices/lab_pin.sym} 3220 500 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 600 0 0 {name=M19D W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 570 0 0 {name=l165 lab=m19_3}
C {devices/lab_pin.sym} 3220 630 0 0 {name=l166 lab=vss}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l167 lab=ng}
C {devices/lab_pin.sym} 3220 600 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 300 0 0 {name=M20 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 270 0 0 {name=l169 lab=pg}
C {devices/lab_pin.sym} 3620 330 0 0 {name=l170 lab=vss}
C {devices/lab_pin.sym} 3580 300 0 0 {name=l171 lab=su}
C {devices/lab_pin.sym} 3620 300 0 0 {name=l172 lab=vss}
T {injector, strong enough to charge the stacks' gates within a few us} 3640 240 0 0 0.2 0.2 {}
