demodulator switch resistance against the bridge poly, charge injection and driver power
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/core/core_body.spice
.include $ROOT/build/xschem/bias.spice

vsup vsup 0 {vdd}

* one bridge arm at this corner
xr1 r0 r1 sky130_fd_pr__res_generic_po W=1 L=470 m=1
xr2 r1 r2 sky130_fd_pr__res_generic_po W=1 L=470 m=1
xr3 r2 r3 sky130_fd_pr__res_generic_po W=1 L=470 m=1
xr4 r3 r4 sky130_fd_pr__res_generic_po W=1 L=470 m=1
xr5 r4 0 sky130_fd_pr__res_generic_po W=1 L=470 m=1
ir 0 r0 1u

* vcm from the bias cell, its current outputs into diode loads
xbias ib1 ib2 ibc vcm vsup 0 bias
xd1 ib1 ib1 vsup vsup sky130_fd_pr__pfet_01v8_lvt W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
xd2 ib2 ib2 vsup vsup sky130_fd_pr__pfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
xd3 ibc ibc vsup vsup sky130_fd_pr__pfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058

* virtual-ground levels: vcm and vcm +- 0.1 V
evm vmid 0 vcm 0 1
blo vlo 0 v = v(vcm) - 0.1
bhi vhi 0 v = v(vcm) + 0.1

* on resistance, one copy per level and dem state, outputs held at the level
.subckt path_probe level dem vdd vss
xdut inp inn outp outn dem vdd vss demodulator
vop outp level 0
von outn level 0
iinp 0 inp dc 0 ac 1
iinn 0 inn dc 0 ac 1
.ends
xslo vlo vsup vsup 0 path_probe
xsmid vmid vsup vsup 0 path_probe
xshi vhi vsup vsup 0 path_probe
xclo vlo 0 vsup 0 path_probe
xcmid vmid 0 vsup 0 path_probe
xchi vhi 0 vsup 0 path_probe

* switching copy: dem from a kit buffer, bridge-like poly in, integrator-like load out
vdem dem_src 0 pulse(0 {vdd} 1u 0.2n 0.2n 0.9998u 2u)
vbuf vsup vbuf 0
xbuf dem_src 0 0 vbuf vbuf dem sky130_fd_sc_hd__buf_2
vdrv vsup vdrv 0
xq inp inn outp outn dem vdrv 0 demodulator
xap1 vmid ap1 sky130_fd_pr__res_generic_po W=1 L=470 m=1
xap2 ap1 ap2 sky130_fd_pr__res_generic_po W=1 L=470 m=1
xap3 ap2 ap3 sky130_fd_pr__res_generic_po W=1 L=470 m=1
xap4 ap3 ap4 sky130_fd_pr__res_generic_po W=1 L=470 m=1
xap5 ap4 inp sky130_fd_pr__res_generic_po W=1 L=470 m=1
xan1 vmid an1 sky130_fd_pr__res_generic_po W=1 L=470 m=1
xan2 an1 an2 sky130_fd_pr__res_generic_po W=1 L=470 m=1
xan3 an2 an3 sky130_fd_pr__res_generic_po W=1 L=470 m=1
xan4 an3 an4 sky130_fd_pr__res_generic_po W=1 L=470 m=1
xan5 an4 inn sky130_fd_pr__res_generic_po W=1 L=470 m=1

* about the first OTA's input capacitance, returned to vcm
clp outp vmid 5p
cln outn vmid 5p

.control
save vsup r0 vcm vmid vlo vhi dem outp outn xq.dem_b xq.dem_d i(vdrv) i(vbuf)
save xslo.inp xslo.inn xsmid.inp xsmid.inn xshi.inp xshi.inn
save xclo.inp xclo.inn xcmid.inp xcmid.inn xchi.inp xchi.inn
op
let r_bridge_ohm = v(r0) / 1u
echo "r_bridge_ohm = $&r_bridge_ohm"
set r_bridge = $&r_bridge_ohm
let supply = v(vsup)
set supply = $&supply
let half = v(vsup) / 2
set half = $&half
let low = v(vsup) * 0.1
set low = $&low
let high = v(vsup) * 0.9
set high = $&high
echo "vcm_v = $&v(vcm)"

ac lin 1 1k 1k
let ron_straight = vecmax(real(v(xslo.inp)))
let ron_straight = max(ron_straight, vecmax(real(v(xslo.inn))))
let ron_straight = max(ron_straight, vecmax(real(v(xsmid.inp))))
let ron_straight = max(ron_straight, vecmax(real(v(xsmid.inn))))
let ron_straight = max(ron_straight, vecmax(real(v(xshi.inp))))
let ron_straight = max(ron_straight, vecmax(real(v(xshi.inn))))
let ron_crossed = vecmax(real(v(xclo.inp)))
let ron_crossed = max(ron_crossed, vecmax(real(v(xclo.inn))))
let ron_crossed = max(ron_crossed, vecmax(real(v(xcmid.inp))))
let ron_crossed = max(ron_crossed, vecmax(real(v(xcmid.inn))))
let ron_crossed = max(ron_crossed, vecmax(real(v(xchi.inp))))
let ron_crossed = max(ron_crossed, vecmax(real(v(xchi.inn))))
let ron_vcm = max(max(real(v(xsmid.inp)), real(v(xsmid.inn))), max(real(v(xcmid.inp)), real(v(xcmid.inn))))
let ron_ohm = max(ron_straight, ron_crossed)
let ron_pct = 100 * ron_ohm / $r_bridge
echo "ron_vcm_ohm = $&ron_vcm"
echo "ron_straight_ohm = $&ron_straight"
echo "ron_crossed_ohm = $&ron_crossed"
echo "ron_ohm = $&ron_ohm"
echo "ron_pct = $&ron_pct"

* rising dem at 3 us, falling at 4 us, after a whole period has settled
tran 5p 4.2u 0 1n
meas tran t_dem_rise when v(dem)=$half rise=2
meas tran t_dem_fall when v(dem)=$half fall=2
meas tran t_d_rise when v(xq.dem_d)=$half rise=2
meas tran t_b_fall when v(xq.dem_b)=$half fall=2
meas tran t_d_fall when v(xq.dem_d)=$half fall=2
meas tran t_b_rise when v(xq.dem_b)=$half rise=2
meas tran edge_dr trig v(xq.dem_d) val=$low rise=2 targ v(xq.dem_d) val=$high rise=2
meas tran edge_df trig v(xq.dem_d) val=$high fall=2 targ v(xq.dem_d) val=$low fall=2
meas tran edge_br trig v(xq.dem_b) val=$low rise=2 targ v(xq.dem_b) val=$high rise=2
meas tran edge_bf trig v(xq.dem_b) val=$high fall=2 targ v(xq.dem_b) val=$low fall=2

* charge from the step on each load, averaged over the trapezoidal ringing
let load_p = v(outp) - v(vmid)
let load_n = v(outn) - v(vmid)
meas tran vp0 avg load_p from=2.99u to=2.998u
meas tran vn0 avg load_n from=2.99u to=2.998u
meas tran vp1 avg load_p from=3.02u to=3.03u
meas tran vn1 avg load_n from=3.02u to=3.03u
meas tran vp2 avg load_p from=3.99u to=3.998u
meas tran vn2 avg load_n from=3.99u to=3.998u
meas tran vp3 avg load_p from=4.02u to=4.03u
meas tran vn3 avg load_n from=4.02u to=4.03u

* one whole period of driver and buffer current
meas tran idrv avg i(vdrv) from=2.1u to=4.1u
meas tran ibuf avg i(vbuf) from=2.1u to=4.1u

let q_p_rise_fc = (vp1 - vp0) * 5e-12 * 1e15
let q_n_rise_fc = (vn1 - vn0) * 5e-12 * 1e15
let q_p_fall_fc = (vp3 - vp2) * 5e-12 * 1e15
let q_n_fall_fc = (vn3 - vn2) * 5e-12 * 1e15
let q_diff_fc = max(abs(q_p_rise_fc - q_n_rise_fc), abs(q_p_fall_fc - q_n_fall_fc))
let driver_uw = idrv * $supply * 1e6
let buffer_uw = ibuf * $supply * 1e6
let dem_delay_ns = (t_d_rise - t_dem_rise + t_d_fall - t_dem_fall) * 0.5e9
let phase_skew_ns = max(abs(t_d_rise - t_b_fall), abs(t_d_fall - t_b_rise)) * 1e9
let edge_ns = max(max(edge_dr, edge_df), max(edge_br, edge_bf)) * 1e9
echo "q_p_rise_fc = $&q_p_rise_fc"
echo "q_n_rise_fc = $&q_n_rise_fc"
echo "q_p_fall_fc = $&q_p_fall_fc"
echo "q_n_fall_fc = $&q_n_fall_fc"
echo "q_diff_fc = $&q_diff_fc"
echo "driver_uw = $&driver_uw"
echo "buffer_uw = $&buffer_uw"
echo "edge_ns = $&edge_ns"
echo "dem_delay_ns = $&dem_delay_ns"
echo "phase_skew_ns = $&phase_skew_ns"
.endc
.end
