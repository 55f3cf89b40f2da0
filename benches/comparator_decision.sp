comparator decisions at the loop's smallest input, each sign in turn, from eval's rise to capture
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* a 1 mV decision needs a tighter tolerance than the default 1e-3 of the node voltages
.option reltol=1e-5

.param vin = 1m
.param vcm = {0.48 * vdd}
.param slot = 125n
.param period = {16 * slot}
.param start = 1u

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
ehalf half 0 vdd 0 0.5
iref ib 0 1u

* the second integrator's outputs, the sign changing while eval is low
vd vd 0 pwl(0 {vin} {start + period / 2} {vin} {start + period / 2 + 10n} {-vin}
+ {start + 3 * period / 2} {-vin} {start + 3 * period / 2 + 10n} {vin})
bsrcp srcp 0 v = {vcm} + v(vd) / 2
bsrcn srcn 0 v = {vcm} - v(vd) / 2
rsrcp srcp inp 100k
rsrcn srcn inn 100k

* eval for slots 1 and 2 of every period, through the kit buffer that drives it
veval evalsrc 0 pulse(0 {vdd} {start} 0.2n 0.2n {2 * slot} {period})
xbuf evalsrc 0 0 vlogic vlogic eval sky130_fd_sc_hd__buf_2

xdut inp inn eval outp outn ib vdd 0 comparator

* the logic's one gate on the outputs, as synthesised
xload outn outp 0 0 vlogic vlogic capture sky130_fd_sc_hd__nor2b_1

.control
save v(eval) v(half) v(outp) v(outn) v(vdd) vdd#branch
tran 0.1n 5.4u
meas tran vsup find v(vdd) at=0.5u
meas tran te1 when v(eval)=v(half) rise=1
meas tran te2 when v(eval)=v(half) rise=2
meas tran te3 when v(eval)=v(half) rise=3

* a decision's time is the last moment before capture at which the outputs do
* not show it at full swing. A start that is not precharged, or outputs still
* wrong at capture, count as the whole 250 ns.
let high = 0.9 * vsup
let low = 0.1 * vsup
let positive = (v(outp) gt high) * (v(outn) lt low)
let negative = (v(outn) gt high) * (v(outp) lt low)
let both = (v(outp) + v(outn) - abs(v(outp) - v(outn))) / 2
let worst = 0
foreach k 1 2 3
  if $k = 2
    let right = negative
  else
    let right = positive
  end
  let edge = te$k
  let before = (time ge edge - 20n) * (time le edge)
  let precharged = vecmin(both + 10 * (1 - before)) gt high
  let window = (time ge edge) * (time le edge + 250n)
  let last = vecmax(time * window * (1 - right))
  let taken = precharged * (last - edge) + (1 - precharged) * 250n
  let decision$k = taken * 1e9
  let worst = (worst + taken * 1e9 + abs(worst - taken * 1e9)) / 2
end
echo "decision1_ns = $&decision1"
echo "decision2_ns = $&decision2"
echo "decision3_ns = $&decision3"
echo "decision_ns = $&worst"

* the comparator's own supply over one period, the bias diode's 1 uA left out
meas tran iavg avg vdd#branch from=2u to=4u
let power = -(iavg + 1u) * vsup * 1e6
echo "power_uw = $&power"
.endc
.end
