v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -600 -360 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -600 -320 0 0 {name=p3 lab=eval}
C {devices/opin.sym} -600 -280 0 0 {name=p4 lab=outp}
C {devices/opin.sym} -600 -240 0 0 {name=p5 lab=outn}
C {devices/iopin.sym} -600 -200 0 0 {name=p6 lab=ib}
C {devices/iopin.sym} -600 -160 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -600 -120 0 0 {name=p8 lab=vss}
T {bias mirror, unit 1 uA} -400 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -400 0 0 {name=M1 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -430 0 0 {name=lM1t lab=vdd}
C {devices/lab_pin.sym} -420 -400 0 0 {name=lM1g lab=ib}
C {devices/lab_pin.sym} -380 -370 0 0 {name=lM1b lab=ib}
C {devices/lab_pin.sym} -380 -400 0 0 {name=lM1k lab=vdd}
T {diode, long for matching} -360 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -400 0 0 {name=M2 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -430 0 0 {name=lM2t lab=vdd}
C {devices/lab_pin.sym} -220 -400 0 0 {name=lM2g lab=ib}
C {devices/lab_pin.sym} -180 -370 0 0 {name=lM2b lab=tail1}
C {devices/lab_pin.sym} -180 -400 0 0 {name=lM2k lab=vdd}
T {first preamp tail} -160 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M3 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=lM3t lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=lM3g lab=ib}
C {devices/lab_pin.sym} 20 -370 0 0 {name=lM3b lab=tail2}
C {devices/lab_pin.sym} 20 -400 0 0 {name=lM3k lab=vdd}
T {second preamp tail} 40 -390 0 0 0.2 0.2 {}
T {first preamp, gain near 2.5} -400 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -100 0 0 {name=M4 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -380 -130 0 0 {name=lM4t lab=tail1}
C {devices/lab_pin.sym} -420 -100 0 0 {name=lM4g lab=inp}
C {devices/lab_pin.sym} -380 -70 0 0 {name=lM4b lab=a1m}
C {devices/lab_pin.sym} -380 -100 0 0 {name=lM4k lab=vdd}
T {lvt, headroom at ss_cold} -360 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -100 0 0 {name=M5 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 -130 0 0 {name=lM5t lab=tail1}
C {devices/lab_pin.sym} -220 -100 0 0 {name=lM5g lab=inn}
C {devices/lab_pin.sym} -180 -70 0 0 {name=lM5b lab=a1p}
C {devices/lab_pin.sym} -180 -100 0 0 {name=lM5k lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 0 0 0 {name=M6 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -30 0 0 {name=lM6t lab=a1m}
C {devices/lab_pin.sym} -420 0 0 0 {name=lM6g lab=a1m}
C {devices/lab_pin.sym} -380 30 0 0 {name=lM6b lab=vss}
C {devices/lab_pin.sym} -380 0 0 0 {name=lM6k lab=vss}
T {diode load, sets 0.55 V out} -360 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=M7 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -30 0 0 {name=lM7t lab=a1p}
C {devices/lab_pin.sym} -220 0 0 0 {name=lM7g lab=a1p}
C {devices/lab_pin.sym} -180 30 0 0 {name=lM7b lab=vss}
C {devices/lab_pin.sym} -180 0 0 0 {name=lM7k lab=vss}
T {second preamp, isolates the latch kickback} 0 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=M8 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=lM8t lab=tail2}
C {devices/lab_pin.sym} -20 -100 0 0 {name=lM8g lab=a1p}
C {devices/lab_pin.sym} 20 -70 0 0 {name=lM8b lab=a2m}
C {devices/lab_pin.sym} 20 -100 0 0 {name=lM8k lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=M9 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 0 {name=lM9t lab=tail2}
C {devices/lab_pin.sym} 180 -100 0 0 {name=lM9g lab=a1m}
C {devices/lab_pin.sym} 220 -70 0 0 {name=lM9b lab=a2p}
C {devices/lab_pin.sym} 220 -100 0 0 {name=lM9k lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M10 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=lM10t lab=a2m}
C {devices/lab_pin.sym} -20 0 0 0 {name=lM10g lab=a2m}
C {devices/lab_pin.sym} 20 30 0 0 {name=lM10b lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=lM10k lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M11 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=lM11t lab=a2p}
C {devices/lab_pin.sym} 180 0 0 0 {name=lM11g lab=a2p}
C {devices/lab_pin.sym} 220 30 0 0 {name=lM11b lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=lM11k lab=vss}
T {dynamic latch, reset high while eval is low} -400 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 500 0 0 {name=M12 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 470 0 0 {name=lM12t lab=tail3}
C {devices/lab_pin.sym} -420 500 0 0 {name=lM12g lab=eval}
C {devices/lab_pin.sym} -380 530 0 0 {name=lM12b lab=vss}
C {devices/lab_pin.sym} -380 500 0 0 {name=lM12k lab=vss}
T {latch tail} -360 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 400 0 0 {name=M13 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -380 370 0 0 {name=lM13t lab=xm}
C {devices/lab_pin.sym} -420 400 0 0 {name=lM13g lab=a2p}
C {devices/lab_pin.sym} -380 430 0 0 {name=lM13b lab=tail3}
C {devices/lab_pin.sym} -380 400 0 0 {name=lM13k lab=vss}
T {lvt, inputs near 0.55 V} -360 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 400 0 0 {name=M14 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 370 0 0 {name=lM14t lab=xp}
C {devices/lab_pin.sym} -220 400 0 0 {name=lM14g lab=a2m}
C {devices/lab_pin.sym} -180 430 0 0 {name=lM14b lab=tail3}
C {devices/lab_pin.sym} -180 400 0 0 {name=lM14k lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 300 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 270 0 0 {name=lM15t lab=latm}
C {devices/lab_pin.sym} -420 300 0 0 {name=lM15g lab=latp}
C {devices/lab_pin.sym} -380 330 0 0 {name=lM15b lab=xm}
C {devices/lab_pin.sym} -380 300 0 0 {name=lM15k lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 300 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 270 0 0 {name=lM16t lab=latp}
C {devices/lab_pin.sym} -220 300 0 0 {name=lM16g lab=latm}
C {devices/lab_pin.sym} -180 330 0 0 {name=lM16b lab=xp}
C {devices/lab_pin.sym} -180 300 0 0 {name=lM16k lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=lM17t lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=lM17g lab=latp}
C {devices/lab_pin.sym} 20 330 0 0 {name=lM17b lab=latm}
C {devices/lab_pin.sym} 20 300 0 0 {name=lM17k lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=lM18t lab=vdd}
C {devices/lab_pin.sym} 180 300 0 0 {name=lM18g lab=latm}
C {devices/lab_pin.sym} 220 330 0 0 {name=lM18b lab=latp}
C {devices/lab_pin.sym} 220 300 0 0 {name=lM18k lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=lM19t lab=vdd}
C {devices/lab_pin.sym} 380 300 0 0 {name=lM19g lab=eval}
C {devices/lab_pin.sym} 420 330 0 0 {name=lM19b lab=latm}
C {devices/lab_pin.sym} 420 300 0 0 {name=lM19k lab=vdd}
T {precharge} 440 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=lM20t lab=vdd}
C {devices/lab_pin.sym} 580 300 0 0 {name=lM20g lab=eval}
C {devices/lab_pin.sym} 620 330 0 0 {name=lM20b lab=latp}
C {devices/lab_pin.sym} 620 300 0 0 {name=lM20k lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 450 0 0 {name=M21 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 420 0 0 {name=lM21t lab=vdd}
C {devices/lab_pin.sym} 380 450 0 0 {name=lM21g lab=eval}
C {devices/lab_pin.sym} 420 480 0 0 {name=lM21b lab=xm}
C {devices/lab_pin.sym} 420 450 0 0 {name=lM21k lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 450 0 0 {name=M22 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 420 0 0 {name=lM22t lab=vdd}
C {devices/lab_pin.sym} 580 450 0 0 {name=lM22g lab=eval}
C {devices/lab_pin.sym} 620 480 0 0 {name=lM22b lab=xp}
C {devices/lab_pin.sym} 620 450 0 0 {name=lM22k lab=vdd}
T {output buffers, high when reset} -400 650 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 750 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 720 0 0 {name=lM23t lab=vdd}
C {devices/lab_pin.sym} -420 750 0 0 {name=lM23g lab=latp}
C {devices/lab_pin.sym} -380 780 0 0 {name=lM23b lab=latpb}
C {devices/lab_pin.sym} -380 750 0 0 {name=lM23k lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 850 0 0 {name=M24 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 820 0 0 {name=lM24t lab=latpb}
C {devices/lab_pin.sym} -420 850 0 0 {name=lM24g lab=latp}
C {devices/lab_pin.sym} -380 880 0 0 {name=lM24b lab=vss}
C {devices/lab_pin.sym} -380 850 0 0 {name=lM24k lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 750 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 720 0 0 {name=lM25t lab=vdd}
C {devices/lab_pin.sym} -220 750 0 0 {name=lM25g lab=latpb}
C {devices/lab_pin.sym} -180 780 0 0 {name=lM25b lab=outp}
C {devices/lab_pin.sym} -180 750 0 0 {name=lM25k lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 850 0 0 {name=M26 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 820 0 0 {name=lM26t lab=outp}
C {devices/lab_pin.sym} -220 850 0 0 {name=lM26g lab=latpb}
C {devices/lab_pin.sym} -180 880 0 0 {name=lM26b lab=vss}
C {devices/lab_pin.sym} -180 850 0 0 {name=lM26k lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=M27 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=lM27t lab=vdd}
C {devices/lab_pin.sym} -20 750 0 0 {name=lM27g lab=latm}
C {devices/lab_pin.sym} 20 780 0 0 {name=lM27b lab=latmb}
C {devices/lab_pin.sym} 20 750 0 0 {name=lM27k lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 850 0 0 {name=M28 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 820 0 0 {name=lM28t lab=latmb}
C {devices/lab_pin.sym} -20 850 0 0 {name=lM28g lab=latm}
C {devices/lab_pin.sym} 20 880 0 0 {name=lM28b lab=vss}
C {devices/lab_pin.sym} 20 850 0 0 {name=lM28k lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 750 0 0 {name=M29 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 720 0 0 {name=lM29t lab=vdd}
C {devices/lab_pin.sym} 180 750 0 0 {name=lM29g lab=latmb}
C {devices/lab_pin.sym} 220 780 0 0 {name=lM29b lab=outn}
C {devices/lab_pin.sym} 220 750 0 0 {name=lM29k lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 850 0 0 {name=M30 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 820 0 0 {name=lM30t lab=outn}
C {devices/lab_pin.sym} 180 850 0 0 {name=lM30g lab=latmb}
C {devices/lab_pin.sym} 220 880 0 0 {name=lM30b lab=vss}
C {devices/lab_pin.sym} 220 850 0 0 {name=lM30k lab=vss}
