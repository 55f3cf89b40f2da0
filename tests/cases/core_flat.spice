* a flat core as extraction writes it, with two sections a resistor
.subckt core drive dem reset outp outn fbp fbn ib_ota1 vcm vdd vss
X0 xbridge_sp1 xbridge_dp sky130_fd_pr__res_generic_po w=1 l=470
X1 xbridge_ap xbridge_sp1 sky130_fd_pr__res_generic_po w=1 l=470
X2 xbridge_op1 xbridge_xp sky130_fd_pr__res_generic_po w=1 l=470
X3 bp xbridge_op1 sky130_fd_pr__res_generic_po w=1 l=470
X4 xbridge_sn1 xbridge_dn sky130_fd_pr__res_generic_po w=1 l=470
X5 xbridge_an xbridge_sn1 sky130_fd_pr__res_generic_po w=1 l=470
X6 xbridge_on1 xbridge_xn sky130_fd_pr__res_generic_po w=1 l=470
X7 bn xbridge_on1 sky130_fd_pr__res_generic_po w=1 l=470
X8 vss vss sky130_fd_pr__res_generic_po w=1 l=470
X9 xbridge_ap xbridge_xp sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
X10 xbridge_ap xbridge_xp sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
X11 xbridge_xp vss sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
X12 xbridge_an xbridge_xn sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
X13 xbridge_xn vss sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
X14 xint1_vgn xint1_zp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
X15 xint1_vgn xint1_zp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
C0 xbridge_sp1 vss 10f
C1 xbridge_sp1 xbridge_sn1 2f
C2 xbridge_sn1 vss 30f
C3 xbridge_xp vss 40f
C4 xbridge_xn vss 60f
.ends
