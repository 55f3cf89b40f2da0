ota_miller in the second integrator
* the drawn cell is integrator2, so the deck takes the OTA from its schematic
.include $ROOT/build/xschem/ota_miller.spice

* supplies and bias
vsup vdd 0 {vdd}
iib ib 0 1u

* first-integrator common mode, from a replica of a pfet_01v8_lvt pair device and its tail drop
vrep reptop 0 {vdd - 0.15}
xrep reptop vcmrep vcmrep reptop sky130_fd_pr__pfet_01v8_lvt W=2.2 L=2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.132 nrs=0.132 sa=0 sb=0 sd=0 m=1
irep vcmrep 0 1u
evcm vcm 0 vcmrep 0 1

* differential square of +-0.1 V at 500 kHz
vsq sq 0 pwl(0 0 0.5u 0 0.501u 0.1 1.5u 0.1 1.501u -0.1 2.5u -0.1 2.501u 0.1 r=0.501u)
bsrcp srcp 0 v = v(vcm) + 0.5*v(sq)
bsrcn srcn 0 v = v(vcm) - 0.5*v(sq)

* second integrator, R2 and Rff of 1 Mohm (res_high_po gives about 1 kohm per um at W=0.35)
xr2p srcp inp 0 sky130_fd_pr__res_high_po W=0.35 L=1000 mult=1 m=1
xr2n srcn inn 0 sky130_fd_pr__res_high_po W=0.35 L=1000 mult=1 m=1
xdut inp inn outp outn fbp fbn ib vdd 0 ota_miller
* tian probes between the outputs and the feedback network
vprobep outp fbp dc 0 ac 0
vproben outn fbn dc 0 ac 0
iprobep 0 outp dc 0 ac 0
iproben 0 outn dc 0 ac 0
xrffp fbp midp 0 sky130_fd_pr__res_high_po W=0.35 L=1000 mult=1 m=1
xrffn fbn midn 0 sky130_fd_pr__res_high_po W=0.35 L=1000 mult=1 m=1
xc2p inn midp sky130_fd_pr__cap_mim_m3_1 W=44.7 L=44.7 MF=1 m=1
xc2n inp midn sky130_fd_pr__cap_mim_m3_1 W=44.7 L=44.7 MF=1 m=1

* comparator input pair and wire on each output
xcompp 0 fbp 0 0 sky130_fd_pr__nfet_01v8 W=3 L=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0 m=1
xcompn 0 fbn 0 0 sky130_fd_pr__nfet_01v8 W=3 L=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0 m=1
cwirep fbp 0 20f
cwiren fbn 0 20f

* swing: the same cell at a closed-loop gain of -1, ramped slowly both ways
vswing sw 0 pwl(0 0 2u 0 20u 2 38u -2 40u -2)
bswp swp 0 v = v(vcm) + 0.5*v(sw)
bswn swn 0 v = v(vcm) - 0.5*v(sw)
vsupsw vddsw 0 {vdd}
iibsw ibsw 0 1u
xr2swp swp swip 0 sky130_fd_pr__res_high_po W=0.35 L=1000 mult=1 m=1
xr2swn swn swin 0 sky130_fd_pr__res_high_po W=0.35 L=1000 mult=1 m=1
xsw swip swin swop swon swop swon ibsw vddsw 0 ota_miller
xrffswp swop swin 0 sky130_fd_pr__res_high_po W=0.35 L=1000 mult=1 m=1
xrffswn swon swip 0 sky130_fd_pr__res_high_po W=0.35 L=1000 mult=1 m=1
xcompswp 0 swop 0 0 sky130_fd_pr__nfet_01v8 W=3 L=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0 m=1
xcompswn 0 swon 0 0 sky130_fd_pr__nfet_01v8 W=3 L=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0 m=1
cwireswp swop 0 20f
cwireswn swon 0 20f

* open loop: inputs driven directly, the feedback network as load
vsupol vddol 0 {vdd}
iibol ibol 0 1u
volp olip vcm dc 0 ac 0
voln olin vcm dc 0 ac 0
xol olip olin olop olon olop olon ibol vddol 0 ota_miller
xrffolp olop olmp 0 sky130_fd_pr__res_high_po W=0.35 L=1000 mult=1 m=1
xrffoln olon olmn 0 sky130_fd_pr__res_high_po W=0.35 L=1000 mult=1 m=1
xc2olp vcm olmp sky130_fd_pr__cap_mim_m3_1 W=44.7 L=44.7 MF=1 m=1
xc2oln vcm olmn sky130_fd_pr__cap_mim_m3_1 W=44.7 L=44.7 MF=1 m=1
xcompolp 0 olop 0 0 sky130_fd_pr__nfet_01v8 W=3 L=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0 m=1
xcompoln 0 olon 0 0 sky130_fd_pr__nfet_01v8 W=3 L=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0 m=1
cwireolp olop 0 20f
cwireoln olon 0 20f

.control
save vdd vcm outp outn inp inn fbp fbn sw swop swon olip olin olop olon vsup#branch
+ vprobep#branch vproben#branch
+ @m.xdut.xm5.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xsw.xm1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsw.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xsw.xm2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsw.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xsw.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xsw.xm3.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xsw.xm4.msky130_fd_pr__nfet_01v8[vds] @m.xsw.xm4.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xsw.xm5.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsw.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xsw.xm6.msky130_fd_pr__nfet_01v8[vds] @m.xsw.xm6.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xsw.xm7.msky130_fd_pr__nfet_01v8[vds] @m.xsw.xm7.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xsw.xm8.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsw.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xsw.xm9.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsw.xm9.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xsw.xm10.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsw.xm10.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xsw.xm11.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsw.xm11.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xsw.xm13.msky130_fd_pr__nfet_01v8[vds] @m.xsw.xm13.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xsw.xm15.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsw.xm15.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* operating point and tail window
op
let tail = abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8_lvt[id])
if tail < 0.8u or tail > 1.25u
  echo "tail_window_fail = 1"
  quit
end
let tail_ua = tail*1e6
let vcm_v = v(vcm)
let vout_cm_err_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
let power_uw = (-i(vsup) - 1u)*v(vdd)*1e6
echo "tail_ua = $&tail_ua"
echo "vcm_v = $&vcm_v"
echo "vout_cm_err_mv = $&vout_cm_err_mv"
echo "power_uw = $&power_uw"

* differential loop, voltage then current injection
alter vprobep acmag=1
alter vproben acmag=1
alter vproben acphase=180
alter volp acmag=0.5
alter voln acmag=0.5
alter voln acphase=180
ac dec 20 0.1 1g
set dmv = $curplot
let tv = -v(outp, outn)/v(fbp, fbn)
let aol = v(olop, olon)/v(olip, olin)
alter vprobep acmag=0
alter vproben acmag=0
alter iprobep acmag=1
alter iproben acmag=1
alter iproben acphase=180
ac dec 20 0.1 1g
let id = i(vprobep) - i(vproben)
let ti = -(id - 2)/id
let tdm = 1/(1/(1 + {$dmv}.tv) + 1/(1 + ti)) - 1
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
let aol_db = db({$dmv}.aol)

* open-loop gain and unity-gain frequency
let gain_db = aol_db[0]
let f = frequency
let n = length(f)
let k = 0
let ugf = 0
while k < n - 1
  if aol_db[k] > 0 and aol_db[k + 1] <= 0
    let ugf = real(f[k]) + (real(f[k + 1]) - real(f[k]))*aol_db[k]/(aol_db[k] - aol_db[k + 1])
  end
  let k = k + 1
end
let ugf_mhz = ugf/1e6
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"

* phase margin at the last downward crossing, two crossings expected
let k = 0
let crossings = 0
let pm = 0
let xover = 0
while k < n - 1
  if (tdm_db[k] > 0 and tdm_db[k + 1] <= 0) or (tdm_db[k] <= 0 and tdm_db[k + 1] > 0)
    let crossings = crossings + 1
  end
  if tdm_db[k] > 0 and tdm_db[k + 1] <= 0
    let w = tdm_db[k]/(tdm_db[k] - tdm_db[k + 1])
    let xover = real(f[k]) + (real(f[k + 1]) - real(f[k]))*w
    let pm = 180 + tdm_ph[k] + (tdm_ph[k + 1] - tdm_ph[k])*w
  end
  let k = k + 1
end
let pm_deg = pm
let xover_mhz = xover/1e6
echo "xover_mhz = $&xover_mhz"
if crossings = 2
  echo "pm_deg = $&pm_deg"
else
  echo "dm_crossings_fail = 1"
end

* common-mode loop, voltage then current injection
alter iprobep acmag=0
alter iproben acmag=0
alter vprobep acmag=1
alter vproben acmag=1
alter vproben acphase=0
ac dec 20 0.1 1g
set cmv = $curplot
let tv = -(v(outp) + v(outn))/(v(fbp) + v(fbn))
alter vprobep acmag=0
alter vproben acmag=0
alter iprobep acmag=1
alter iproben acmag=1
alter iproben acphase=0
ac dec 20 0.1 1g
let is = i(vprobep) + i(vproben)
let ti = -(is - 2)/is
let tcm = 1/(1/(1 + {$cmv}.tv) + 1/(1 + ti)) - 1
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
let f = frequency
let n = length(f)
let k = 0
let crossings = 0
let pm = 0
while k < n - 1
  if (tcm_db[k] > 0 and tcm_db[k + 1] <= 0) or (tcm_db[k] <= 0 and tcm_db[k + 1] > 0)
    let crossings = crossings + 1
  end
  if tcm_db[k] > 0 and tcm_db[k + 1] <= 0
    let w = tcm_db[k]/(tcm_db[k] - tcm_db[k + 1])
    let pm = 180 + tcm_ph[k] + (tcm_ph[k + 1] - tcm_ph[k])*w
  end
  let k = k + 1
end
let cm_pm_deg = pm
if crossings = 1
  echo "cm_pm_deg = $&cm_pm_deg"
else
  echo "cm_crossings_fail = 1"
end

* integration of the square, and the swing
tran 10n 40u
* on the 10 ns grid, samples 649 and 749 are the ends of the half period from 6.5 us
linearize
let vout = v(outp) - v(outn)
let halfstep_mv = 1000*(vout[749] - vout[649])
echo "halfstep_mv = $&halfstep_mv"

* saturation margin, the least over the devices
let m1 = abs(@m.xsw.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsw.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m2 = abs(@m.xsw.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsw.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m3 = @m.xsw.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xsw.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let m4 = @m.xsw.xm4.msky130_fd_pr__nfet_01v8[vds] - @m.xsw.xm4.msky130_fd_pr__nfet_01v8[vdsat]
let m5 = abs(@m.xsw.xm5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsw.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m6 = @m.xsw.xm6.msky130_fd_pr__nfet_01v8[vds] - @m.xsw.xm6.msky130_fd_pr__nfet_01v8[vdsat]
let m7 = @m.xsw.xm7.msky130_fd_pr__nfet_01v8[vds] - @m.xsw.xm7.msky130_fd_pr__nfet_01v8[vdsat]
let m8 = abs(@m.xsw.xm8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsw.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m9 = abs(@m.xsw.xm9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsw.xm9.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m10 = abs(@m.xsw.xm10.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsw.xm10.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m11 = abs(@m.xsw.xm11.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsw.xm11.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m13 = @m.xsw.xm13.msky130_fd_pr__nfet_01v8[vds] - @m.xsw.xm13.msky130_fd_pr__nfet_01v8[vdsat]
let m15 = abs(@m.xsw.xm15.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsw.xm15.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin = m1
foreach m m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m13 m15
  let margin = (margin + $m - abs(margin - $m))/2
end
* the ramp rises from 2 us to 20 us and falls through zero at 29 us
let side = v(swop, swon)/2
let k = 200
while margin[k] > 0 and k < 2000
  let k = k + 1
end
let up = side[k - 1]
let k = 2900
while margin[k] > 0 and k < 3800
  let k = k + 1
end
let down = side[k - 1]
let swing_mv = 1000*(up - down - abs(up + down))/2
let center_margin_mv = 1000*margin[100]
echo "swing_mv = $&swing_mv"
echo "center_margin_mv = $&center_margin_mv"
.endc
.end
