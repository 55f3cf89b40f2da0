comparator decisions on +-1 mV at the common mode
.param vcm=1.0
vin vd 0 pwl(0 1m 1.9u 1m 2u -1m 3.9u -1m 4u 1m)
vcmsrc vcm 0 {vcm}
bip ip2 0 v=v(vcm)+v(vd)/2
bin in2 0 v=v(vcm)-v(vd)/2
rip ip2 inp 100k
rin in2 inn 100k
vdd vdd 0 {vdd}
iref ib 0 1u
veval evalsrc 0 pulse(0 {vdd} 1.5u 0.2n 0.2n 250n 2u)
reval evalsrc eval 100
xdut inp inn eval outp outn ib vdd 0 comparator

* a 1 mV decision needs a tighter tolerance than the default 1e-3 of the node voltages
.option reltol=1e-5
.control
save v(outp) v(outn) v(eval) v(vdd) i(vdd)
tran 1n 6u
meas tran outp1 find v(outp) at=1.74u
meas tran outn1 find v(outn) at=1.74u
meas tran outp2 find v(outp) at=3.74u
meas tran outn2 find v(outn) at=3.74u
meas tran outp3 find v(outp) at=5.74u
meas tran treset find v(outn) at=1.4u
meas tran teval when v(eval)=0.9 rise=1
meas tran tdec when v(outn)=0.9 fall=1
meas tran iavg avg i(vdd) from=0.5u to=5.5u
let iown = iavg + 1u
meas tran vsup find v(vdd) at=1u
let ok1 = (outp1 gt 0.9*vsup) * (outn1 lt 0.1*vsup)
let ok2 = (outn2 gt 0.9*vsup) * (outp2 lt 0.1*vsup)
let ok3 = (outp3 gt 0.9*vsup)*1
let okr = treset gt 0.9*vsup
let decide_ok = ok1 * ok2 * ok3 * okr
let delay_ns = (tdec - teval)*1e9
let power_uw = -iown*vsup*1e6
echo "decide_ok = $&decide_ok"
echo "delay_ns = $&delay_ns"
echo "power_uw = $&power_uw"
.endc
.end
