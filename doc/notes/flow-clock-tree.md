# Conversion logic: the stock clock tree and the logic's power

The first routed run of pastel_logic through the stock flow built 33 clkbuf_16 on the 8 MHz clock, 11 of
them delay buffers inserted to balance the latency of the gated clocks against the ungated ones. By
OpenSTA's estimate from the tt Liberty the tree alone drew about 25 uW, which the power row would not
have seen, because the power bench simulates the synthesised netlist. The gated registers need no
balancing against the 8 MHz ones: the only paths between them have a whole slot of margin. `logic/flow.sh`
now builds the tree from clkbuf_2 and clkbuf_4 with no insertion delay, which gives 16 clkbuf_4 and about
3.8 uW by the same estimate, and both corners keep positive slack (flow bench: +0.148 ns hold at the fast
corner).

The routed tree is still outside the power row, as the control's was before it. Counted from that
estimate, the row's 109.3 uW at tt would be about 113 uW.

A second failure on the way: the flow bench's check that every net carries parasitics failed on 11
outputs of half adders that drive nothing after synthesis. The bench now leaves out of that check the
outputs that drive no load, with a test on a small netlist (tests/cases/flow_floating.v).
