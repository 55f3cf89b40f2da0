bias start-up after a 10 us supply ramp

.include $ROOT/spice/core.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/pastel_bridge.spice

* 10 us ramp through a small source resistance
vsrc vsrc 0 pwl(0 0 10u {vdd})
rsrc vsrc vsup 10

* the sensor with drive, dem and eval held low and reset asserted with the
* supply, as the control holds them until rst_n is released
xdut 0 0 0 vsup compp compn vsup 0 pastel_bridge

.control
save @m.xdut.xcore.xint1.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[id]
tran 10n 60u 0 20n uic

let ib = abs(@m.xdut.xcore.xint1.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[id])
let n = length(ib)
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

if (final gt 20u) and (final lt 60u)
  let tail_ua = final * 1e6
  echo "tail_ua = $&tail_ua"
  echo "settle_us = $&settle_us"
else
  echo "settle_fail = 1"
end
.endc
.end
