`timescale 1ns / 1ps

module decimator #(
    parameter int HalfPeriods = 2048,
    parameter int CountBits = 12,
    localparam int CodeBits = $clog2(HalfPeriods * (HalfPeriods + 1) + 1)
) (
    input  logic period_clock,
    input  logic rst_n,
    input  logic [CountBits-1:0] count,
    input  logic decided,
    input  logic new_conversion,
    input  logic steady,
    input  logic bs,
    input  logic start,
    output logic valid,
    output logic [CodeBits-1:0] code
);

  logic [CodeBits-1:0] total, sum;
  logic add_clock, code_clock, ready;

  // Decision n of a half weighs N - n, which is the control's count in its period. One
  // accumulator that adds the count on every one gives the same code as two accumulators
  // clocked on every strobe, with about a third of the register clocking. bs only chooses
  // what is loaded, so the adder moves once a period.
  assign sum = total + CodeBits'(count);

  // the tick that starts a conversion ends the one before it
  clock_gate add_gate (
      .clk   (period_clock),
      .enable(new_conversion || (decided && bs)),
      .gated (add_clock)
  );

  clock_gate code_gate (
      .clk   (period_clock),
      .enable(new_conversion && decided && steady),
      .gated (code_clock)
  );

  always_ff @(posedge add_clock or negedge rst_n)
    if (!rst_n) total <= '0;
    else total <= new_conversion ? '0 : sum;

  always_ff @(posedge code_clock or negedge rst_n)
    if (!rst_n) code <= '0;
    else code <= bs ? sum : total;

  always_ff @(posedge period_clock or negedge rst_n)
    if (!rst_n) ready <= 1'b0;
    else ready <= new_conversion && decided && steady;

  // start is high for the first clock of the next conversion, so valid lasts one clock
  assign valid = start && ready;

endmodule
