first-integrator loop gain, tian probe at the out/fb joins
.include $ROOT/build/core/core_body.spice
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/ota_miller.spice
.include $ROOT/build/xschem/comparator.spice
.include $ROOT/spice/integrator2.spice
vdd vdd 0 {vdd}
xbias ib_ota1 ib_ota2 ib_comp vcm vdd 0 bias
* a copy of the bias's sense resistor at 1 uA gives its value here; the first
* OTA's reference is read across the resistor because an extracted bias
* renumbers its devices
xsense_copy sense_copy 0 0 sky130_fd_pr__res_high_po W=0.35 L=50 mult=1 m=1
isense_copy 0 sense_copy 1u


* bridge and switches held, reset open
xcore 0 0 0 outp outn fbp fbn ib_ota1 vcm vdd 0 core

* probe: voltage source from the amplifier side to the load side, current into the load side
vtp outp fbp dc 0 ac 0
vtn outn fbn dc 0 ac 0
itp 0 fbp dc 0 ac 0
itn 0 fbn dc 0 ac 0

* next stages as load
xint2 outp outn 0 out2p out2n out2p out2n ib_ota2 vdd 0 integrator2
xcomp out2p out2n 0 compp compn ib_comp vdd 0 comparator
.control
set wr_singlescale
save all
op
let ib_ota1_ua = (v(ib_ota1) - v(xbias.sense)) / v(sense_copy)
echo "ib_ota1_ua = $&ib_ota1_ua"

alter vtp acmag=1
alter vtn acmag=-1
ac dec 20 0.01 1g
let returned = v(outp) - v(outn)
let driven = v(fbp) - v(fbn)
wrdata dm_voltage.txt real(driven) imag(driven) real(returned) imag(returned)

alter vtp acmag=0
alter vtn acmag=0
alter itp acmag=1
alter itn acmag=-1
ac dec 20 0.01 1g
let current = (i(vtp) - i(vtn)) / 2
wrdata dm_current.txt real(current) imag(current)

alter vtp acmag=1
alter vtn acmag=1
alter itp acmag=0
alter itn acmag=0
ac dec 20 0.01 1g
let returned = v(outp) + v(outn)
let driven = v(fbp) + v(fbn)
wrdata cm_voltage.txt real(driven) imag(driven) real(returned) imag(returned)

alter vtp acmag=0
alter vtn acmag=0
alter itp acmag=1
alter itn acmag=1
ac dec 20 0.01 1g
let current = (i(vtp) + i(vtn)) / 2
wrdata cm_current.txt real(current) imag(current)
.endc
.end
