bias cell operating point and supply sweep

vsup vsup 0 {vdd}
vcell vsup vcell 0
xdut ib1 ib2 ibc vcm vcell 0 bias

* consumers' diode inputs
xd1 d1 d1 vsup vsup sky130_fd_pr__pfet_01v8_lvt W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
vm1 d1 ib1 0
xd2 d2 d2 vsup vsup sky130_fd_pr__pfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
vm2 d2 ib2 0
xd3 d3 d3 vsup vsup sky130_fd_pr__pfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
vm3 d3 ibc 0

* vcm resistors to the virtual grounds
xrp vcm vgp 0 sky130_fd_pr__res_high_po W=0.35 L=2000 mult=1 m=1
xrn vcm vgn 0 sky130_fd_pr__res_high_po W=0.35 L=2000 mult=1 m=1
cvp vgp 0 6p
cvn vgn 0 6p

.control
save vsup vcm i(vm1) i(vm2) i(vm3) i(vcell)
op
let vdd_v = v(vsup)
let ib_ota1_ua = i(vm1) * 1e6
let ib_ota2_ua = i(vm2) * 1e6
let ib_comp_ua = i(vm3) * 1e6
let power_uw = i(vcell) * vdd_v * 1e6
echo "ib_ota1_ua = $&ib_ota1_ua"
echo "ib_ota2_ua = $&ib_ota2_ua"
echo "ib_comp_ua = $&ib_comp_ua"
echo "vcm_v = $&v(vcm)"
echo "power_uw = $&power_uw"

* the sweep climbs from zero, so a stable zero-current state would be followed
dc vsup 0 1.98 0.01
* points 150 to 198 are 1.5 V and up
let normal = i(vm1)[150,198]
let ok = (vecmin(normal) gt 1u) * (vecmax(normal) lt 4u)
echo "dc_solutions_ok = $&ok"
.endc
.end
