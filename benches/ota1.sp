ota_telescopic in the first integrator
.include $ROOT/build/core/core_body.spice

* supplies, the bias cell on a supply of its own so that power_uw is the OTA's
vsup vdd 0 {vdd}
vbsup vddb 0 {vdd}
xbias ib ib2 ibc vcm vddb 0 bias
vib2 ib2 0 0
vibc ibc 0 0

* bridge straight into the integrator, demodulator held, reset open
vdrive drive 0 pulse(0 {vdd} 0.5u 1n 1n 0.999u 2u)
xbridge drive bp bn vddb 0 wien_bridge
xdut bp bn vdd 0 outp outn fbp fbn ib vcm vdd 0 integrator1

* Tian probes at the out/fb joins
vprbp fbp outp dc 0 ac 0
vprbn fbn outn dc 0 ac 0
iprbp 0 fbp dc 0 ac 0
iprbn 0 fbn dc 0 ac 0

* second integrator input resistors, wire and comparator load
xrlp outp vcm 0 sky130_fd_pr__res_high_po W=0.35 L=1000 mult=1 m=1
xrln outn vcm 0 sky130_fd_pr__res_high_po W=0.35 L=1000 mult=1 m=1
clp outp 0 1p
cln outn 0 1p

* swing copy at a closed-loop gain of -1, swept differentially; the drive's
* common mode follows the outputs' so that the copy's inputs stay at vcm
vswsup vddsw 0 {vdd}
xbiassw ibsw ibsw2 ibswc vcmsw vddb 0 bias
vibsw2 ibsw2 0 0
vibswc ibswc 0 0
vsw sw 0 0
bswp swp 0 v = 2 * v(vcm) - (v(swop) + v(swon)) / 2 + 0.5 * v(sw)
bswn swn 0 v = 2 * v(vcm) - (v(swop) + v(swon)) / 2 - 0.5 * v(sw)
xrisp swp swip 0 sky130_fd_pr__res_high_po W=0.35 L=1000 mult=1 m=1
xrisn swn swin 0 sky130_fd_pr__res_high_po W=0.35 L=1000 mult=1 m=1
xsw swip swin swop swon swop swon ibsw vddsw 0 ota_telescopic
xrfsp swop swin 0 sky130_fd_pr__res_high_po W=0.35 L=1000 mult=1 m=1
xrfsn swon swip 0 sky130_fd_pr__res_high_po W=0.35 L=1000 mult=1 m=1

.control
set pp = msky130_fd_pr__pfet_01v8_lvt
set nn = msky130_fd_pr__nfet_01v8
set nl = msky130_fd_pr__nfet_01v8_lvt
set vds = [vds]
set vdsat = [vdsat]
set id = [id]

* devices of the p output, of the n output, and shared
set devp = ( xm6.$pp xm8.$nl xm10.$nn xm18.$nn )
set devn = ( xm5.$pp xm7.$nl xm9.$nn xm17.$nn )
set devs = ( xm1.$pp xm2.$pp xm3.$pp xm4.$pp xm12.$pp xm13.$pp xm14.$pp )
set devs = ( $devs xm11.$nn xm15.$nn xm16.$nn )

save vdd vcm outp outn fbp fbn swop swon vsup#branch vprbp#branch xdut.vgp xdut.vgn
save @m.xdut.xota.xm2.$pp$id
foreach d $devp $devn $devs
  save @m.xdut.xota.$d$vds @m.xdut.xota.$d$vdsat @m.xsw.$d$vds @m.xsw.$d$vdsat
end

op
let tail_ua = abs(@m.xdut.xota.xm2.$pp$id) * 1e6
if tail_ua < 20 or tail_ua > 60
  echo "tail_window_fail = 1"
  quit
end

let vcm_mv = v(vcm) * 1000
let vocm_mv = 500 * (v(outp) + v(outn))
let tail_margin_mv = (abs(@m.xdut.xota.xm2.$pp$vds) - abs(@m.xdut.xota.xm2.$pp$vdsat)) * 1000
let power_uw = -i(vsup) * v(vdd) * 1e6
let sat_margin_mv = 1000
foreach d $devp $devn $devs
  let m = 1000 * (abs(@m.xdut.xota.$d$vds) - abs(@m.xdut.xota.$d$vdsat))
  if m < sat_margin_mv
    let sat_margin_mv = m
    set tightest = $d
  end
end
echo "tail_ua = $&tail_ua"
echo "vcm_mv = $&vcm_mv"
echo "vocm_mv = $&vocm_mv"
echo "tail_margin_mv = $&tail_margin_mv"
echo "sat_margin_mv = $&sat_margin_mv"
echo "power_uw = $&power_uw"
echo "* tightest device $tightest"

* output range by bisection, 50 mV clear of vdsat: the rising output's pair,
* the falling output's stack, and the shared devices; a positive sw raises swop
alter vsw dc = 0
op
let vocm_copy = (v(swop) + v(swon)) / 2
set vocm_copy = "$&vocm_copy"
foreach side 1 2
  set a = 0
  set b = 1.4
  set reach = -1000
  if $side = 1
    set devm = ( xm6.$pp $devs )
  else
    set devm = ( xm5.$pp xm7.$nl xm9.$nn xm17.$nn $devs )
  end
  repeat 14
    let x = ($a + $b) / 2
    set x = "$&x"
    alter vsw dc = $x
    op
    let mm = 1
    foreach d $devm
      let m = abs(@m.xsw.$d$vds) - abs(@m.xsw.$d$vdsat)
      if m < mm
        let mm = m
      end
    end
    if mm >= 0.05
      set a = $x
      if $side = 1
        let r = 1000 * (v(swop) - $vocm_copy)
      else
        let r = 1000 * ($vocm_copy - v(swon))
      end
      set reach = "$&r"
    else
      set b = $x
    end
  end
  if $side = 1
    set range_hi = $reach
    echo "range_hi_mv = $reach"
  else
    set range_lo = $reach
    echo "range_lo_mv = $reach"
  end
end
alter vsw dc = 0

* loop gain with Tian's probe, differential then common mode
foreach mode 180 0
  alter @vprbn[acphase] = $mode
  alter @iprbn[acphase] = $mode
  alter @vprbp[acmag] = 1
  alter @vprbn[acmag] = 1
  alter @iprbp[acmag] = 0
  alter @iprbn[acmag] = 0
  ac dec 20 1 1g
  let v1 = v(fbp)
  let i1 = i(vprbp)
  let gain = (v(outp) - v(outn)) / (v(xdut.vgp) - v(xdut.vgn))
  set run1 = $curplot
  alter @vprbp[acmag] = 0
  alter @vprbn[acmag] = 0
  alter @iprbp[acmag] = 1
  alter @iprbn[acmag] = 1
  ac dec 20 1 1g
  let loop = -1 / (1 - 1 / (2 * ({$run1}.i1 * v(fbp) - {$run1}.v1 * i(vprbp)) + {$run1}.v1 + i(vprbp)))
  let loopdb = db(loop)
  let loopph = 180 / pi * cph(loop)
  * the vcm resistors give a second crossing near 1 Hz, so the last falling one counts
  let f = real(frequency)
  let fx = 0
  let pm = 0
  let j = length(f) - 1
  while j > 0
    if loopdb[j - 1] >= 0
      if loopdb[j] < 0
        let t = loopdb[j - 1] / (loopdb[j - 1] - loopdb[j])
        let fx = f[j - 1] * (f[j] / f[j - 1]) ^ t
        let pm = 180 + loopph[j - 1] + t * (loopph[j] - loopph[j - 1])
        break
      end
    end
    let j = j - 1
  end
  if $mode = 180
    let gain_db = db({$run1}.gain[0])
    let ugf_mhz = fx / 1e6
    echo "gain_db = $&gain_db"
    echo "ugf_mhz = $&ugf_mhz"
    echo "pm_deg = $&pm"
  else
    let ugf_cm_mhz = fx / 1e6
    echo "ugf_cm_mhz = $&ugf_cm_mhz"
    echo "pm_cm_deg = $&pm"
  end
end

* the outputs' common-mode ripple over one settled period of the held bridge current
tran 5n 14.5u
linearize v(outp) v(outn)
let ocm = (v(outp) + v(outn)) / 2
let ocm_ripple_mv = 1000 * (vecmax(ocm[2500, 2900]) - vecmin(ocm[2500, 2900])) / 2
echo "ocm_ripple_mv = $&ocm_ripple_mv"
.endc
.end
