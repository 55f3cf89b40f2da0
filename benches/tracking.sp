gm of the first OTA's pair against the bridge poly, the technique
.include $ROOT/spice/core.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/pastel_bridge.spice
vdd vdd 0 {vdd}
xdut 0 0 0 0 compp compn vdd 0 pastel_bridge

* one bridge resistor and one rz, same poly and size as drawn in the cells
xrb1 rb0 rb1 sky130_fd_pr__res_generic_po W=1 L=470 m=1
xrb2 rb1 rb2 sky130_fd_pr__res_generic_po W=1 L=470 m=1
xrb3 rb2 rb3 sky130_fd_pr__res_generic_po W=1 L=470 m=1
xrb4 rb3 rb4 sky130_fd_pr__res_generic_po W=1 L=470 m=1
xrb5 rb4 0 sky130_fd_pr__res_generic_po W=1 L=470 m=1
ibr 0 rb0 1u
xrz rz 0 sky130_fd_pr__res_generic_po W=2 L=170 m=1
irz 0 rz 10u
.control
save all @m.xdut.xcore.xint1.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xint1.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[gm]
op
let tail_ua = abs(@m.xdut.xcore.xint1.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let gm = @m.xdut.xcore.xint1.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[gm]
let r = v(rb0) / 1u
let rz = v(rz) / 10u
let outside = (tail_ua lt 20) + (tail_ua gt 60)
if outside
  echo "tail_window_fail = 1"
else
  let gm_r = gm * r
  let gm_rz = gm * rz
  let gm_us = gm * 1e6
  echo "tail_ua = $&tail_ua"
  echo "gm_us = $&gm_us"
  echo "gm_r = $&gm_r"
  echo "gm_rz = $&gm_rz"
end
.endc
.end
