total power of the running circuit, the control logic as kit cells
.include $ROOT/spice/core.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/pastel_bridge.spice
.include $ROOT/build/logic/control_cells.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
vdd vdd 0 {vdd}

* bench clock through a kit inverter, reset released after 1 us
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 62.3n 125n)
xclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkinv_2
vrst rst_src 0 pwl(0 0 1u 0 1.0002u {vdd})

xctl clk rst_src compp compn drive_l dem_l eval_l reset_l bs strobe vdd 0 control_cells
xbd drive_l 0 0 vdd vdd drive sky130_fd_sc_hd__buf_2
xbm dem_l 0 0 vdd vdd dem sky130_fd_sc_hd__buf_2
xbe eval_l 0 0 vdd vdd eval sky130_fd_sc_hd__buf_2
xbr reset_l 0 0 vdd vdd reset sky130_fd_sc_hd__buf_2
xdut drive dem eval reset compp compn vdd 0 pastel_bridge
.control
save i(vdd) v(vdd) @m.xdut.xcore.xint1.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[id]
tran 2n 44u 0 5n
meas tran tail find @m.xdut.xcore.xint1.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[id] at=1.5u
meas tran supply find v(vdd) at=1.5u

* sixteen whole drive periods after the bridge has settled
meas tran current avg i(vdd) from=12u to=44u
let tail_ua = abs(tail) * 1e6
let outside = (tail_ua lt 20) + (tail_ua gt 60)
if outside
  echo "tail_window_fail = 1"
else
  let total_uw = -current * supply * 1e6
  echo "tail_ua = $&tail_ua"
  echo "total_uw = $&total_uw"
end
.endc
.end
