gm of the first OTA's pair against the bridge poly, the technique
* schematic on purpose: the pair's gm is read as a device figure, which the
* extracted core renumbers, so the deck includes the OTA and the bias itself
.include $ROOT/build/core/core_body.spice
.include $ROOT/build/xschem/bias.spice
vdd vdd 0 {vdd}
xbias ib_ota1 ib_ota2 ib_comp vcm vdd 0 bias
* a copy of the bias's sense resistor at 1 uA gives its value here; the first
* OTA's reference is read across the resistor because an extracted bias
* renumbers its devices
xsense_copy sense_copy 0 0 sky130_fd_pr__res_high_po W=0.35 L=50 mult=1 m=1
isense_copy 0 sense_copy 1u

xload2 ib_ota2 ib_ota2 vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
xloadc ib_comp ib_comp vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058

* the OTA at its operating point: inverting gain of one around vcm
xrip vcm inp 0 sky130_fd_pr__res_high_po W=0.35 L=1000 mult=1 m=1
xrin vcm inn 0 sky130_fd_pr__res_high_po W=0.35 L=1000 mult=1 m=1
xrfp outp inn 0 sky130_fd_pr__res_high_po W=0.35 L=1000 mult=1 m=1
xrfn outn inp 0 sky130_fd_pr__res_high_po W=0.35 L=1000 mult=1 m=1
xota inp inn outp outn outp outn ib_ota1 vdd 0 ota_telescopic

* one bridge resistor and one rz, same poly and size as in the cells
xrb1 rb0 rb1 sky130_fd_pr__res_generic_po W=1 L=470 m=1
xrb2 rb1 rb2 sky130_fd_pr__res_generic_po W=1 L=470 m=1
xrb3 rb2 rb3 sky130_fd_pr__res_generic_po W=1 L=470 m=1
xrb4 rb3 rb4 sky130_fd_pr__res_generic_po W=1 L=470 m=1
xrb5 rb4 0 sky130_fd_pr__res_generic_po W=1 L=470 m=1
ibr 0 rb0 1u
xrz rz 0 sky130_fd_pr__res_generic_po W=2 L=170 m=1
irz 0 rz 10u
.control
save all @m.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[gm]
op
let ib_ota1_ua = (v(ib_ota1) - v(xbias.sense)) / v(sense_copy)
let gm = @m.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[gm]
let r = v(rb0) / 1u
let rz = v(rz) / 10u
let outside = (ib_ota1_ua lt 1.1) + (ib_ota1_ua gt 3.4)
if outside
  echo "bias_window_fail = 1"
else
  let gm_r = gm * r
  let gm_rz = gm * rz
  let gm_us = gm * 1e6
  echo "ib_ota1_ua = $&ib_ota1_ua"
  echo "gm_us = $&gm_us"
  echo "gm_r = $&gm_r"
  echo "gm_rz = $&gm_rz"
end
.endc
.end
