* stand-ins for the first OTA and integrator, plain elements except the names
.subckt current_stub d g s b
itail s d 20u
.ends

.subckt ota_telescopic inp inn outp outn senp senn ib vdd vss
XM2 tail ib vdd vdd current_stub
+ m=1
rpair tail vss 10k
.ends

.subckt integrator1 bp bn dem reset outp outn fbp fbn ib_ota1 vcm vdd vss
xrcmp vcm vgp vss sky130_fd_pr__res_high_po W=0.35 L=2000 mult=1 m=1
xrcmn vcm vgn vss sky130_fd_pr__res_high_po W=0.35 L=2000 mult=1 m=1
.ends integrator1
