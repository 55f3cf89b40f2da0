`timescale 1ns / 1ps

module pastel_logic #(
    parameter int HalfPeriods = 2048,
    parameter int ResetPeriods = 1,
    localparam int CodeBits = $clog2(HalfPeriods * (HalfPeriods + 1) + 1)
) (
    input  logic clk,
    input  logic rst_n,
    input  logic chop_en,
    input  logic [1:0] pair,
    input  logic compp,
    input  logic compn,
    output logic drive,
    output logic dem,
    output logic eval,
    output logic reset,
    output logic bs,
    output logic strobe,
    output logic chl,
    output logic start,
    output logic valid,
    output logic [CodeBits-1:0] code
);

  localparam int CountBits = $clog2(HalfPeriods + ResetPeriods + 1);

  logic period_clock, decided, new_conversion, steady;
  logic [CountBits-1:0] count;

  control #(
      .HalfPeriods (HalfPeriods),
      .ResetPeriods(ResetPeriods)
  ) control (
      .*
  );

  decimator #(
      .HalfPeriods(HalfPeriods),
      .CountBits  (CountBits)
  ) decimator (
      .*
  );

endmodule
