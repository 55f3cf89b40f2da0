`timescale 1ns / 1ps

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 gate (
      .CLK (clk),
      .GATE(enable),
      .GCLK(gated)
  );
`else
  // the kit cell's function: a latch open while clk is low
  logic latched;

  always_latch
    if (!clk) latched = enable;

  assign gated = clk && latched;
`endif

endmodule
