ota_telescopic in the first integrator

* supplies and bias
vsup vdd 0 {vdd}
iib ib 0 2u
vcm vcm 0 0.8

* bridge-like drive, each side a 100k series arm, 3.2p series cap, 2.7p to ground and 120k out
vdrp drp 0 pulse(0 {vdd} 0.5u 1n 1n 0.999u 2u)
vdrn drn 0 pulse({vdd} 0 0.5u 1n 1n 0.999u 2u)
xrsp drp bp1 sky130_fd_pr__res_generic_po W=1 L=2075 m=1
xrsn drn bn1 sky130_fd_pr__res_generic_po W=1 L=2075 m=1
xcsp bp2 bp1 sky130_fd_pr__cap_mim_m3_1 W=40 L=40 MF=1 m=1
xcsn bn2 bn1 sky130_fd_pr__cap_mim_m3_1 W=40 L=40 MF=1 m=1
xcpp bp2 0 sky130_fd_pr__cap_mim_m3_1 W=36.7 L=36.7 MF=1 m=1
xcpn bn2 0 sky130_fd_pr__cap_mim_m3_1 W=36.7 L=36.7 MF=1 m=1
xrop bp2 inp sky130_fd_pr__res_generic_po W=1 L=2490 m=1
xron bn2 inn sky130_fd_pr__res_generic_po W=1 L=2490 m=1

* vcm resistors
xrvp vcm inp 0 sky130_fd_pr__res_high_po W=0.35 L=2000 mult=1 m=1
xrvn vcm inn 0 sky130_fd_pr__res_high_po W=0.35 L=2000 mult=1 m=1

* first integrator, Tian probes at the out/fb joins
xdut inp inn outp outn fbp fbn ib vdd 0 ota_telescopic
vprbp fbp outp dc 0 ac 0
vprbn fbn outn dc 0 ac 0
iprbp 0 fbp dc 0 ac 0
iprbn 0 fbn dc 0 ac 0
xrzp fbp zp sky130_fd_pr__res_generic_po W=2 L=170 m=1
xrzn fbn zn sky130_fd_pr__res_generic_po W=2 L=170 m=1
xcip inn zp sky130_fd_pr__cap_mim_m3_1 W=109.5 L=109.5 MF=1 m=1
xcin inp zn sky130_fd_pr__cap_mim_m3_1 W=109.5 L=109.5 MF=1 m=1

* second integrator input resistors, wire and comparator load
xrlp outp vcm 0 sky130_fd_pr__res_high_po W=0.35 L=1000 mult=1 m=1
xrln outn vcm 0 sky130_fd_pr__res_high_po W=0.35 L=1000 mult=1 m=1
clp outp 0 1p
cln outn 0 1p

* swing copy at a closed-loop gain of -1, swept differentially
vswsup vddsw 0 {vdd}
iibsw ibsw 0 2u
vsw sw 0 0
bswp swp 0 v = v(vcm) + 0.5*v(sw)
bswn swn 0 v = v(vcm) - 0.5*v(sw)
xrisp swp swip 0 sky130_fd_pr__res_high_po W=0.35 L=1000 mult=1 m=1
xrisn swn swin 0 sky130_fd_pr__res_high_po W=0.35 L=1000 mult=1 m=1
xsw swip swin swop swon swop swon ibsw vddsw 0 ota_telescopic
xrfsp swop swin 0 sky130_fd_pr__res_high_po W=0.35 L=1000 mult=1 m=1
xrfsn swon swip 0 sky130_fd_pr__res_high_po W=0.35 L=1000 mult=1 m=1

.control
set pp = msky130_fd_pr__pfet_01v8_lvt
set vds = [vds]
set vdsat = [vdsat]
set id = [id]
* devices of the p side, the n side and shared
set devp = ( xm6.$pp xm8.msky130_fd_pr__nfet_01v8_lvt xm10.msky130_fd_pr__nfet_01v8 xm18.msky130_fd_pr__nfet_01v8 )
set devn = ( xm5.$pp xm7.msky130_fd_pr__nfet_01v8_lvt xm9.msky130_fd_pr__nfet_01v8 xm17.msky130_fd_pr__nfet_01v8 )
set devs = ( xm1.$pp xm2.$pp xm3.$pp xm4.$pp xm12.$pp xm13.$pp xm14.$pp )
set devs = ( $devs xm11.msky130_fd_pr__nfet_01v8 xm15.msky130_fd_pr__nfet_01v8 xm16.msky130_fd_pr__nfet_01v8 )

save vdd vcm inp inn outp outn fbp swop swon vsup#branch vprbp#branch
save @m.xdut.xm2.$pp$id
foreach d $devp $devn $devs
  save @m.xdut.$d$vds @m.xdut.$d$vdsat @m.xsw.$d$vds @m.xsw.$d$vdsat
end

* vcm as the replica sets it, with the tail at a fixed margin
* loop state is kept in shell variables because every op starts a new plot
set vc = 0.8
repeat 6
  alter vcm dc = $vc
  op
  let vnext = $vc + abs(@m.xdut.xm2.$pp$vds) - abs(@m.xdut.xm2.$pp$vdsat) - 0.1
  set vc = "$&vnext"
end
alter vcm dc = $vc
op

let tail_ua = abs(@m.xdut.xm2.$pp$id) * 1e6
if tail_ua < 25 or tail_ua > 50
  echo "tail_window_fail = 1"
  quit
end

let vcm_mv = v(vcm) * 1000
let tail_margin_mv = (abs(@m.xdut.xm2.$pp$vds) - abs(@m.xdut.xm2.$pp$vdsat)) * 1000
let vout_cm_err_mv = 1000 * ((v(outp) + v(outn)) / 2 - (v(inp) + v(inn)) / 2)
let power_uw = (-i(vsup) - 2u) * v(vdd) * 1e6
let sat_margin_mv = 1000
foreach d $devp $devn $devs
  let m = 1000 * (abs(@m.xdut.$d$vds) - abs(@m.xdut.$d$vdsat))
  if m < sat_margin_mv
    let sat_margin_mv = m
    set tightest = $d
  end
end
echo "tail_ua = $&tail_ua"
echo "vcm_mv = $&vcm_mv"
echo "tail_margin_mv = $&tail_margin_mv"
echo "vout_cm_err_mv = $&vout_cm_err_mv"
echo "sat_margin_mv = $&sat_margin_mv"
echo "power_uw = $&power_uw"
echo "* tightest device $tightest"

* output range by bisection, 50 mV clear of vdsat: the rising side's pair, the falling side's stack and the shared devices
foreach side 1 2
  set a = -1.2
  set b = 1.2
  set reach = -1000
  repeat 14
    let x = ($a + $b) / 2
    set x = "$&x"
    alter vsw dc = $x
    if $side = 1
      set devm = ( xm6.$pp $devs )
    else
      set devm = ( xm7.msky130_fd_pr__nfet_01v8_lvt xm9.msky130_fd_pr__nfet_01v8 xm17.msky130_fd_pr__nfet_01v8 $devs )
    end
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
        let r = 1000 * (v(swop) - v(vcm))
      else
        let r = 1000 * (v(vcm) - v(swon))
      end
      set reach = "$&r"
    else
      set b = $x
    end
  end
  if $side = 1
    echo "swing_hi_mv = $reach"
  else
    echo "swing_lo_mv = $reach"
  end
end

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
  let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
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

* integrating the drive
tran 5n 8u
let cm = (v(outp) + v(outn)) / 2 - v(vcm)
let dev = v(outp) - v(vcm)
let tran_swing_mv = 1000 * vecmax(abs(dev))
let tran_cm_mv = 1000 * vecmax(abs(cm))
echo "tran_swing_mv = $&tran_swing_mv"
echo "tran_cm_mv = $&tran_cm_mv"
.endc
.end
