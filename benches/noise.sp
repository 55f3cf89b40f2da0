readout noise at the first integrator input, referred to the bridge
.include $ROOT/spice/integrator2.spice
vdd vdd 0 {vdd}
xbias ib_ota1 ib_ota2 ib_comp vcm vdd 0 bias

* the bridge as its thermal source at f0: each half is 1.2 R of the same poly
* (the real part of its output impedance there), so at 1 kHz, where the OTA's
* noise is white, the readout sees the source resistance that it sees at f0
xrsrcp vcm sp sky130_fd_pr__res_generic_po W=1 L=2820 m=1
xrsrcn vcm bn sky130_fd_pr__res_generic_po W=1 L=2820 m=1
vtest sp bp dc 0 ac 1
xdemod bp bn vgp vgn vdd vdd 0 demodulator
xota vgp vgn outp outn outp outn ib_ota1 vdd 0 ota_telescopic
xcintp vgn zp sky130_fd_pr__cap_mim_m3_1 W=54.8 L=54.8 MF=4 m=4
xcintn vgp zn sky130_fd_pr__cap_mim_m3_1 W=54.8 L=54.8 MF=4 m=4
xrzp outp zp sky130_fd_pr__res_generic_po W=2 L=170 m=1
xrzn outn zn sky130_fd_pr__res_generic_po W=2 L=170 m=1
xrcmp vcm vgp 0 sky130_fd_pr__res_high_po W=0.35 L=2000 mult=1 m=1
xrcmn vcm vgn 0 sky130_fd_pr__res_high_po W=0.35 L=2000 mult=1 m=1
xint2 outp outn 0 out2p out2n out2p out2n ib_ota2 vdd 0 integrator2
.control
save all @m.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[id]
op
let tail_ua = abs(@m.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
echo "tail_ua = $&tail_ua"
noise v(outp, outn) vtest lin 1 1k 1k 1
setplot noise1
set filetype=ascii
write noise.raw
.endc
.end
