`timescale 1ns / 1ps

module control #(
    parameter int HalfPeriods = 2048,
    parameter int ResetPeriods = 1,
    localparam int CountBits = $clog2(HalfPeriods + ResetPeriods + 1)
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

    // period state for the decimator
    output logic period_clock,
    output logic [CountBits-1:0] count,
    output logic decided,
    output logic new_conversion,
    output logic steady
);

  localparam logic [3:0] EvalRise = 4'd1;
  localparam logic [3:0] CapturePhase = 4'd3;
  localparam logic [3:0] ResetPhase = 4'd4;
  localparam logic [3:0] SelectPhase = 4'd6;
  localparam logic [3:0] LastPhase = 4'd15;
  localparam int LowBits = (CountBits > 4) ? 4 : CountBits - 1;
  localparam logic [CountBits-1:0] Periods = CountBits'(HalfPeriods + ResetPeriods);
  localparam logic [CountBits-1:0] Decisions = CountBits'(HalfPeriods);

  logic [1:0] reset_sync;
  logic hold;
  logic [3:0] phase, phase_next;
  logic [3:0] ref1_rise, ref2_rise;
  logic ref1_next, ref2_next, select_ref2;
  logic tick, last, slow_clock, chop, changed, invert, invert_upcoming;
  logic reset_period, reset_period_next;
  logic [1:0] pair_taken;
  logic [LowBits-1:0] count_low;
  logic [CountBits-1:LowBits] count_high;
  logic [CountBits-1:0] count_next;

  // asynchronous assert, synchronous release
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b11;
    else reset_sync <= {reset_sync[0], 1'b0};

  assign hold = reset_sync[1];

  // the phase waits in the last slot, so the first conversion starts a clock after release
  assign phase_next = hold ? LastPhase : phase + 4'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) phase <= LastPhase;
    else phase <= phase_next;

  // period state, clocked at the edge into slot 0
  assign tick = !hold && phase == LastPhase;

  clock_gate period_gate (
      .clk,
      .enable(tick),
      .gated (period_clock)
  );

  // count runs down from Periods to 1 over a half, and is 0 only before the first conversion
  assign count = {count_high, count_low};
  assign last = count <= CountBits'(1);
  assign new_conversion = count == '0 || (last && chl);
  assign decided = count != '0 && count <= Decisions;
  assign steady = !changed && chop_en == chop && pair == pair_taken;
  assign count_next = last ? Periods : count - 1'b1;

  always_ff @(posedge period_clock or negedge rst_n)
    if (!rst_n) begin
      count_low <= '0;
      changed <= 1'b0;
    end else begin
      count_low <= count_next[LowBits-1:0];
      changed <= !new_conversion && !steady;
    end

  // the rest changes only when the low bits wrap or a half ends, so it takes a slower gate
  clock_gate slow_gate (
      .clk   (period_clock),
      .enable(last || count_low == '0),
      .gated (slow_clock)
  );

  always_ff @(posedge slow_clock or negedge rst_n)
    if (!rst_n) begin
      count_high <= '0;
      chl <= 1'b0;
      chop <= 1'b0;
      pair_taken <= 2'd1;
    end else begin
      count_high <= count_next[CountBits-1:LowBits];
      if (last) chl <= !new_conversion;
      if (new_conversion) begin
        chop <= chop_en;
        pair_taken <= pair;
      end
    end

  // the registers on clk see the coming period's state at the edge into slot 0
  assign invert = chl && chop;
  assign invert_upcoming = tick ? (last ? !new_conversion : chl) && (new_conversion ? chop_en : chop)
                                : invert;
  assign reset_period = count > Decisions;
  assign reset_period_next = last ? ResetPeriods > 0 : count > CountBits'(HalfPeriods + 1);

  // reference pair
  always_comb
    case (pair_taken)
      2'd0: {ref1_rise, ref2_rise} = {4'd2, 4'd4};
      2'd1: {ref1_rise, ref2_rise} = {4'd3, 4'd5};
      2'd2: {ref1_rise, ref2_rise} = {4'd4, 4'd6};
      default: {ref1_rise, ref2_rise} = {4'd2, 4'd6};
    endcase

  assign ref1_next = phase_next - ref1_rise < 4'd8;
  assign ref2_next = phase_next - ref2_rise < 4'd8;

  // both references are high at the select phase for every pair, so dem never glitches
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
      reset <= 1'b1;
      bs <= 1'b0;
      strobe <= 1'b0;
      start <= 1'b0;
    end else begin
      reset <= hold || (tick ? reset_period_next : reset_period)
               || (count == CountBits'(1) && phase_next >= ResetPhase);
      drive <= !hold && ((phase_next < 4'd8) != invert_upcoming);
      dem <= !hold && (select_ref2 ? ref2_next : ref1_next);
      eval <= !reset && (phase_next - EvalRise < 4'd2);
      strobe <= !reset && (phase_next == CapturePhase);
      if (!reset && phase_next == CapturePhase) bs <= (compp && !compn) != invert;
      start <= tick && new_conversion;
    end

endmodule
