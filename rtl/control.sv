`timescale 1ns / 1ps

module control (
    input  logic clk,
    input  logic rst_n,
    input  logic compp,
    input  logic compn,
    output logic drive,
    output logic dem,
    output logic eval,
    output logic reset,
    output logic bs,
    output logic strobe
);

  localparam logic [3:0] Ref1Rise = 4'd3;
  localparam logic [3:0] Ref2Rise = 4'd5;
  localparam logic [3:0] EvalRise = 4'd1;
  localparam logic [3:0] CapturePhase = 4'd3;
  localparam logic [3:0] SelectPhase = 4'd6;

  logic [1:0] reset_sync;
  logic [3:0] phase, phase_next;
  logic ref1_next, ref2_next, select_ref2;

  // asynchronous assert, synchronous release
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b11;
    else reset_sync <= {reset_sync[0], 1'b0};

  assign reset = reset_sync[1];

  assign phase_next = reset ? 4'd0 : phase + 4'd1;
  assign ref1_next = !reset && (phase_next - Ref1Rise < 4'd8);
  assign ref2_next = !reset && (phase_next - Ref2Rise < 4'd8);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) phase <= 4'd0;
    else phase <= phase_next;

  // both references are high at the select phase, so dem never glitches
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) select_ref2 <= 1'b0;
    else if (reset) select_ref2 <= 1'b0;
    else if (phase_next == SelectPhase) select_ref2 <= bs;

  // registered outputs
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      drive <= 1'b0;
      dem <= 1'b0;
      eval <= 1'b0;
      bs <= 1'b0;
      strobe <= 1'b0;
    end else begin
      drive <= !reset && (phase_next < 4'd8);
      dem <= select_ref2 ? ref2_next : ref1_next;
      eval <= !reset && (phase_next - EvalRise < 4'd2);
      strobe <= !reset && (phase_next == CapturePhase);
      if (!reset && phase_next == CapturePhase) bs <= compp && !compn;
    end

endmodule
