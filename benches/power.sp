total power of the running circuit, the control logic as kit cells
.include $ROOT/build/core/core_body.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/pastel_bridge.spice
.include $ROOT/build/logic/pastel_logic_cells.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
vdd vdd 0 {vdd}

* bench clock through a kit inverter, reset released after 1 us
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 62.3n 125n)
xclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkinv_2
vrst rst_src 0 pwl(0 0 1u 0 1.0002u {vdd})

* chopped conversions on the default reference pair
xlogic clk rst_src vdd 0 vdd compp compn drive_l dem_l eval_l reset_l bs strobe chl start valid
+ code22 code21 code20 code19 code18 code17 code16 code15 code14 code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ vdd 0 pastel_logic_cells
xbd drive_l 0 0 vdd vdd drive sky130_fd_sc_hd__buf_2
xbm dem_l 0 0 vdd vdd dem sky130_fd_sc_hd__buf_2
xbe eval_l 0 0 vdd vdd eval sky130_fd_sc_hd__buf_2
xbr reset_l 0 0 vdd vdd reset sky130_fd_sc_hd__buf_2
xdut drive dem eval reset compp compn vdd 0 pastel_bridge
.control
save i(vdd) v(vdd) @m.xdut.xbias.xm9.msky130_fd_pr__nfet_01v8[id]
tran 2n 14u 0 5n
meas tran reference find @m.xdut.xbias.xm9.msky130_fd_pr__nfet_01v8[id] at=1.5u
meas tran supply find v(vdd) at=1.5u

* four whole drive periods after the bridge has settled
meas tran current avg i(vdd) from=6u to=14u
let ib_ota1_ua = reference * 1e6
let outside = (ib_ota1_ua lt 1.1) + (ib_ota1_ua gt 3.4)
if outside
  echo "bias_window_fail = 1"
else
  let total_uw = -current * supply * 1e6
  echo "ib_ota1_ua = $&ib_ota1_ua"
  echo "total_uw = $&total_uw"
end
.endc
.end
