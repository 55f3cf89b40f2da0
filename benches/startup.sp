bias start-up after a 10 us supply ramp

.include $ROOT/build/core/core_body.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/pastel_bridge.spice

* 10 us ramp through a small source resistance
vsrc vsrc 0 pwl(0 0 10u {vdd})
rsrc vsrc vsup 10

* the sensor with drive, dem and eval held low and reset asserted with the
* supply, as the control holds them until rst_n is released
xdut 0 0 0 vsup compp compn vsup 0 pastel_bridge

* a copy of the bias's sense resistor at 1 uA gives its value here; the first
* OTA's reference is read across the resistor because an extracted bias
* renumbers its devices
xsense_copy sense_copy 0 0 sky130_fd_pr__res_high_po W=0.35 L=50 mult=1 m=1
isense_copy 0 sense_copy 1u

.control
save v(xdut.ib_ota1) v(xdut.xbias.sense) v(sense_copy)
tran 10n 60u 0 20n uic

* the copy's value at the end, because the run starts from zero volts
let n = length(time)
let rsense = v(sense_copy)[n - 1] / 1u
let ib = (v(xdut.ib_ota1) - v(xdut.xbias.sense)) / rsense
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
