bias start-up after a 10 us supply ramp, the bias alone with its loads

* 10 us ramp through a small source resistance
vsrc vsrc 0 pwl(0 0 10u {vdd})
rsrc vsrc vsup 10

xdut ib_ota1 ib_ota2 ib_comp vcm vsup 0 bias

* first OTA's tail mirror: the diode's two units, and the 38 units on its
* gate as gate load with drain on the supply
xd1 ib_ota1 ib_ota1 vsup vsup sky130_fd_pr__pfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=2 m=2
xg1 vsup ib_ota1 vsup vsup sky130_fd_pr__pfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=38 m=38

* second OTA's mirror: the diode's two units and ten more units
xd2 ib_ota2 ib_ota2 vsup vsup sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=2 m=2
xg2 vsup ib_ota2 vsup vsup sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=10 m=10

* comparator's mirror: the diode and its two tails
xd3 ib_comp ib_comp vsup vsup sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 mult=1 m=1
xg3 vsup ib_comp vsup vsup sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 mult=2 m=2

* vcm resistors to the first integrator's virtual grounds
xrp vcm vgp 0 sky130_fd_pr__res_high_po W=0.35 L=2000 mult=1 m=1
xrn vcm vgn 0 sky130_fd_pr__res_high_po W=0.35 L=2000 mult=1 m=1
cvp vgp 0 6p
cvn vgn 0 6p

* a copy of the bias's sense resistor at 1 uA gives its value here; the first
* OTA's reference is read across the resistor because an extracted bias
* renumbers its devices
xsense_copy sense_copy 0 0 sky130_fd_pr__res_high_po W=0.35 L=50 mult=1 m=1
isense_copy 0 sense_copy 1u

.control
save v(ib_ota1) v(xdut.sense) v(sense_copy)
tran 10n 60u 0 20n uic

* the copy's value at the end, because the run starts from zero volts
let n = length(time)
let rsense = v(sense_copy)[n - 1] / 1u
let ib = (v(ib_ota1) - v(xdut.sense)) / rsense
let final = ib[n - 1]
let t = time

* first sample after the last one outside the 5 % band
let k = n - 1
let last = 0
while k ge 0
  if abs(ib[k] - final) gt 0.05 * final
    let last = t[k + 1]
    let k = -1
  end
  let k = k - 1
end
let settle_us = (last - 10u) * 1e6
if settle_us lt 0
  let settle_us = 0
end

* a reference that never reaches its window has not settled within the run
let ib_ota1_ua = final * 1e6
if (ib_ota1_ua lt 1.1) or (ib_ota1_ua gt 3.4)
  let settle_us = (t[n - 1] - 10u) * 1e6
end
echo "ib_ota1_ua = $&ib_ota1_ua"
echo "settle_us = $&settle_us"
.endc
.end
