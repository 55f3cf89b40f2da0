readout noise at the first integrator input, referred to the bridge
* schematic on purpose: the noise row is stated on the schematic, so the deck
* includes the first integrator's cells itself
.include $ROOT/build/core/core_body.spice
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/ota_miller.spice
.include $ROOT/spice/integrator2.spice
vdd vdd 0 {vdd}
xbias ib_ota1 ib_ota2 ib_comp vcm vdd 0 bias
* a copy of the bias's sense resistor at 1 uA gives its value here; the first
* OTA's reference is read across the resistor because an extracted bias
* renumbers its devices
xsense_copy sense_copy 0 0 sky130_fd_pr__res_high_po W=0.35 L=50 mult=1 m=1
isense_copy 0 sense_copy 1u

* the bridge as its thermal source at f0: each half is 123 kohm of the same
* poly, the real part of its output impedance there with its drivers and the
* poly bodies (resolution bench, tt), so at 1 kHz, where the OTA's noise is
* white, the readout sees the source resistance that it sees at f0; a test
* source at the p input refers the output to the differential input
xrsrcp vcm sp sky130_fd_pr__res_generic_po W=1 L=2410 m=1
xrsrcn vcm bn sky130_fd_pr__res_generic_po W=1 L=2410 m=1
vtest sp bp dc 0 ac 1
xint1 bp bn vdd 0 outp outn outp outn ib_ota1 vcm vdd 0 integrator1
xint2 outp outn 0 out2p out2n out2p out2n ib_ota2 vdd 0 integrator2
.control
save all
op
let ib_ota1_ua = (v(ib_ota1) - v(xbias.sense)) / v(sense_copy)
echo "ib_ota1_ua = $&ib_ota1_ua"
noise v(outp, outn) vtest lin 1 1k 1k 1
setplot noise1
set filetype=ascii
write noise.raw
.endc
.end
