bias start-up after a 10 us supply ramp

.include $ROOT/spice/core.spice
.include $ROOT/spice/integrator2.spice

* 10 us ramp through a small source resistance
vsrc vsrc 0 pwl(0 0 10u {vdd})
rsrc vsrc vsup 10

* the sensor as in pastel_bridge, drive and dem held low, reset asserted
* with the supply as the control holds it until rst_n is released
xbias ib_ota1 ib_ota2 ib_comp vcm vsup 0 bias
xcore 0 0 vsup out1p out1n out1p out1n ib_ota1 vcm vsup 0 core
xint2 out1p out1n vsup out2p out2n out2p out2n ib_ota2 vsup 0 integrator2
xcomp out2p out2n 0 compp compn ib_comp vsup 0 comparator

.control
save @m.xcore.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[id]
tran 10n 60u 0 20n uic

let ib = abs(@m.xcore.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[id])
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
