v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -600 -360 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -600 -320 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -600 -280 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -600 -240 0 0 {name=p5 lab=dem}
C {devices/iopin.sym} -600 -200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -600 -160 0 0 {name=p7 lab=vss}
T {switch drivers} -400 -620 0 0 0.3 0.3 {}
T {pmos at l = 0.18, because pfet_01v8 at 0.15 leaks 0.7 ua at ff hot} -400 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -500 0 0 {name=M1 W=4 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -530 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -420 -500 0 0 {name=l2 lab=dem}
C {devices/lab_pin.sym} -380 -470 0 0 {name=l3 lab=dem_i}
C {devices/lab_pin.sym} -380 -500 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 -400 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -430 0 0 {name=l5 lab=dem_i}
C {devices/lab_pin.sym} -420 -400 0 0 {name=l6 lab=dem}
C {devices/lab_pin.sym} -380 -370 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -380 -400 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 -500 0 0 {name=M3 W=16 L=0.18 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -530 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -220 -500 0 0 {name=l10 lab=dem_i}
C {devices/lab_pin.sym} -180 -470 0 0 {name=l11 lab=dem_d}
C {devices/lab_pin.sym} -180 -500 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 -400 0 0 {name=M4 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -430 0 0 {name=l13 lab=dem_d}
C {devices/lab_pin.sym} -220 -400 0 0 {name=l14 lab=dem_i}
C {devices/lab_pin.sym} -180 -370 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} -180 -400 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=M5 W=16 L=0.18 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l18 lab=dem_m}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l19 lab=dem_b}
C {devices/lab_pin.sym} 20 -500 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M6 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l21 lab=dem_b}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l22 lab=dem_m}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l24 lab=vss}
T {always on, stands in for the inverter} 200 -600 0 0 0.2 0.2 {}
T {that dem_d has and dem_b lacks} 200 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -500 0 0 {name=M7 W=3 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -530 0 0 {name=l25 lab=dem}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 220 -470 0 0 {name=l27 lab=dem_m}
C {devices/lab_pin.sym} 220 -500 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=M8 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l29 lab=dem}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l31 lab=dem_m}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l32 lab=vss}
T {straight switches, on while dem is high} -400 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 0 0 0 {name=M9 W=32 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -380 -30 0 0 {name=l33 lab=inp}
C {devices/lab_pin.sym} -420 0 0 0 {name=l34 lab=dem_d}
C {devices/lab_pin.sym} -380 30 0 0 {name=l35 lab=outp}
C {devices/lab_pin.sym} -380 0 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 0 0 0 {name=M10 W=64 L=0.35 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l37 lab=inp}
C {devices/lab_pin.sym} -220 0 0 0 {name=l38 lab=dem_b}
C {devices/lab_pin.sym} -180 30 0 0 {name=l39 lab=outp}
C {devices/lab_pin.sym} -180 0 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M11 W=32 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l41 lab=inn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l42 lab=dem_d}
C {devices/lab_pin.sym} 20 30 0 0 {name=l43 lab=outn}
C {devices/lab_pin.sym} 20 0 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M12 W=64 L=0.35 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l45 lab=inn}
C {devices/lab_pin.sym} 180 0 0 0 {name=l46 lab=dem_b}
C {devices/lab_pin.sym} 220 30 0 0 {name=l47 lab=outn}
C {devices/lab_pin.sym} 220 0 0 0 {name=l48 lab=vdd}
T {crossed switches, on while dem is low} -400 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 300 0 0 {name=M13 W=32 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -380 270 0 0 {name=l49 lab=inp}
C {devices/lab_pin.sym} -420 300 0 0 {name=l50 lab=dem_b}
C {devices/lab_pin.sym} -380 330 0 0 {name=l51 lab=outn}
C {devices/lab_pin.sym} -380 300 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 300 0 0 {name=M14 W=64 L=0.35 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 270 0 0 {name=l53 lab=inp}
C {devices/lab_pin.sym} -220 300 0 0 {name=l54 lab=dem_d}
C {devices/lab_pin.sym} -180 330 0 0 {name=l55 lab=outn}
C {devices/lab_pin.sym} -180 300 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M15 W=32 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l57 lab=inn}
C {devices/lab_pin.sym} -20 300 0 0 {name=l58 lab=dem_b}
C {devices/lab_pin.sym} 20 330 0 0 {name=l59 lab=outp}
C {devices/lab_pin.sym} 20 300 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 300 0 0 {name=M16 W=64 L=0.35 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l61 lab=inn}
C {devices/lab_pin.sym} 180 300 0 0 {name=l62 lab=dem_d}
C {devices/lab_pin.sym} 220 330 0 0 {name=l63 lab=outp}
C {devices/lab_pin.sym} 220 300 0 0 {name=l64 lab=vdd}
