first-integrator reset from a charged start, against one from zero
.include $ROOT/build/core/core_body.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/pastel_bridge.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* the residue is a difference of a few uV between sensors, far below the
* default tolerance, so the four sensors run side by side in one transient and
* their differences see the same time steps
.option reltol=1e-4
* KLU gives the same residues at tt in a sixth less time (the note on the
* first integrator's reset)
.option klu
vdd vdd 0 {vdd}

* reset_periods is the control's ResetPeriods
.param reset_periods = 1
.param slot = 125n
.param period = {16 * slot}
.param settle_periods = 1
.param charge_periods = 3
.param edge = 0.2n

* timeline
.param charging = {settle_periods * period}
.param last = {(settle_periods + charge_periods) * period}
.param first_reset = {last + period}
.param start = {last + 4 * slot}
.param release = {first_reset + reset_periods * period}
.csparam release = {release}
.csparam stop = {release + 20 * slot}

* drive, inverted from the first reset period on as in a second half
vdrivea drivea 0 pulse(0 {vdd} 0 {edge} {edge} {8 * slot - edge} {period} {settle_periods + charge_periods + 1})
vdriveb drive drivea pulse(0 {vdd} {first_reset + 8 * slot} {edge} {edge} {8 * slot - edge} {period})

* dem with or against the drive while charging, then the first reference
vwitha witha 0 pulse(0 {vdd} 0 {edge} {edge} {8 * slot - edge} {period} {settle_periods + charge_periods})
vwith with witha pulse(0 {vdd} {last + 3 * slot} {edge} {edge} {8 * slot - edge} {period})
vagainsta againsta 0 pulse(0 {vdd} {8 * slot} {edge} {edge} {8 * slot - edge} {period} {settle_periods + charge_periods})
vagainst against againsta pulse(0 {vdd} {last + 3 * slot} {edge} {edge} {8 * slot - edge} {period})

* reset from slot 4 of the last decision period through reset_periods whole
* periods, or held from the start
vcharged charged 0 pwl(0 {vdd} {charging} {vdd} {charging + edge} 0 {start} 0 {start + edge} {vdd}
+ {release} {vdd} {release + edge} 0)
vheld held 0 pwl(0 {vdd} {release} {vdd} {release + edge} 0)

* sensors charged with and against the drive, one held in reset, and one held
* in reset with drive and dem still, whose state is the reset's own charge
xdrivepositive drive 0 0 vdd vdd drive_positive sky130_fd_sc_hd__buf_2
xdempositive with 0 0 vdd vdd dem_positive sky130_fd_sc_hd__buf_2
xresetpositive charged 0 0 vdd vdd reset_positive sky130_fd_sc_hd__buf_2
xpositive drive_positive dem_positive 0 reset_positive compp_positive compn_positive vdd 0 pastel_bridge

xdrivenegative drive 0 0 vdd vdd drive_negative sky130_fd_sc_hd__buf_2
xdemnegative against 0 0 vdd vdd dem_negative sky130_fd_sc_hd__buf_2
xresetnegative charged 0 0 vdd vdd reset_negative sky130_fd_sc_hd__buf_2
xnegative drive_negative dem_negative 0 reset_negative compp_negative compn_negative vdd 0 pastel_bridge

xdrivezero drive 0 0 vdd vdd drive_zero sky130_fd_sc_hd__buf_2
xdemzero with 0 0 vdd vdd dem_zero sky130_fd_sc_hd__buf_2
xresetzero held 0 0 vdd vdd reset_zero sky130_fd_sc_hd__buf_2
xzero drive_zero dem_zero 0 reset_zero compp_zero compn_zero vdd 0 pastel_bridge

xdriveinjection 0 0 0 vdd vdd drive_injection sky130_fd_sc_hd__buf_2
xdeminjection 0 0 0 vdd vdd dem_injection sky130_fd_sc_hd__buf_2
xresetinjection held 0 0 vdd vdd reset_injection sky130_fd_sc_hd__buf_2
xinjection drive_injection dem_injection 0 reset_injection compp_injection compn_injection vdd 0 pastel_bridge

* a copy of the bias's sense resistor at 1 uA gives its value here; the first
* OTA's reference is read across the resistor because an extracted bias
* renumbers its devices
xsense_copy sense_copy 0 0 sky130_fd_pr__res_high_po W=0.35 L=50 mult=1 m=1
isense_copy 0 sense_copy 1u

* the state is read as the first integrator's output, out1p - out1n, which the
* second integrator integrates. It differs from the voltage across the two Cints
* by the virtual grounds' difference, under 1 % of it, and unlike the Cints'
* nodes it has the same name in the extracted core.
.control
set wr_singlescale
save v(reset_positive) v(reset_negative) v(reset_zero) v(reset_injection)
+ v(xpositive.out1p) v(xpositive.out1n) v(xnegative.out1p) v(xnegative.out1n)
+ v(xzero.out1p) v(xzero.out1n) v(xinjection.out1p) v(xinjection.out1n)
+ v(xzero.ib_ota1) v(xzero.xbias.sense) v(sense_copy)
tran 1n $&stop 0 5n

let reference_now = (v(xzero.ib_ota1) - v(xzero.xbias.sense)) / v(sense_copy)
meas tran ib_ota1_ua find reference_now at=$&release
echo "ib_ota1_ua = $&ib_ota1_ua"

let state = v(xpositive.out1p) - v(xpositive.out1n)
wrdata positive.txt v(reset_positive) state
let state = v(xnegative.out1p) - v(xnegative.out1n)
wrdata negative.txt v(reset_negative) state
let state = v(xzero.out1p) - v(xzero.out1n)
wrdata zero.txt v(reset_zero) state
let state = v(xinjection.out1p) - v(xinjection.out1n)
wrdata injection.txt v(reset_injection) state
.endc
.end
