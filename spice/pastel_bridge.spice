* the sensor: bias, first integrator with the bridge, second integrator, comparator
.subckt pastel_bridge drive dem eval reset compp compn vdd vss
xbias ib_ota1 ib_ota2 ib_comp vcm vdd vss bias
xcore drive dem reset out1p out1n out1p out1n ib_ota1 vcm vdd vss core
xint2 out1p out1n reset out2p out2n out2p out2n ib_ota2 vdd vss integrator2
xcomp out2p out2n eval compp compn ib_comp vdd vss comparator
.ends pastel_bridge
