* first integrator with the bridge and the demodulator
.subckt core drive dem reset outp outn fbp fbn ib_ota1 vcm vdd vss
xbridge drive bp bn vdd vss wien_bridge
xint1 bp bn dem reset outp outn fbp fbn ib_ota1 vcm vdd vss integrator1
.ends core

* the first integrator from the bridge's outputs on, a subcircuit of its own so
* that the noise bench can drive it from the bridge's source resistance
.subckt integrator1 bp bn dem reset outp outn fbp fbn ib_ota1 vcm vdd vss
xdemod bp bn vgp vgn dem vdd vss demodulator
xota vgp vgn outp outn fbp fbn ib_ota1 vdd vss ota_telescopic

* integrating capacitors, 24 pF each as 16 MIM units of 1.5 pF
xcintp vgn zp sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4 MF=16 m=16
xcintn vgp zn sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4 MF=16 m=16

* rz near 1/gm of the pair half circuit, same poly as the bridge so it tracks
xrzp fbp zp sky130_fd_pr__res_generic_po W=2 L=170 m=1
xrzn fbn zn sky130_fd_pr__res_generic_po W=2 L=170 m=1

* input common mode, 2 Mohm from the replica
xrcmp vcm vgp vss sky130_fd_pr__res_high_po W=0.35 L=2000 mult=1 m=1
xrcmn vcm vgn vss sky130_fd_pr__res_high_po W=0.35 L=2000 mult=1 m=1

* reset shorts the outputs together and the virtual grounds together, so the
* differential state starts at zero while each common mode keeps its own level
xmrb reset_b reset vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmra reset_b reset vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmson outp reset outn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmsop outp reset_b outn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmsgn vgp reset vgn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmsgp vgp reset_b vgn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends integrator1
