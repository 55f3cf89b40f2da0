`timescale 1ns / 1ps

module control_reset_tb;

  localparam real ClockPeriod = 125.0;
  localparam real ComparatorDelay = 5.0;
  localparam int Slots = 16;
  localparam int HalfPeriods = 16;
  localparam int ResetPeriods = 1;
  localparam int HalfLength = HalfPeriods + ResetPeriods;
  localparam int ConversionPeriods = 2 * HalfLength;
  localparam int CodeBits = $clog2(HalfPeriods * (HalfPeriods + 1) + 1);
  localparam int PrintedFailures = 100;

  // periods of the conversion that are hit: a decision period, a reset period and the last
  // decision period of each half
  localparam int Rounds = 6;
  localparam int Cases = Rounds * Slots;
  int target_period[Rounds] = '{2, HalfLength + 2, 0, HalfLength, HalfLength - 1, ConversionPeriods - 1};

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic chop_en = 1'b1;
  logic [1:0] pair = 2'd1;
  logic compp = 1'b1;
  logic compn = 1'b1;
  logic drive, dem, eval, reset, bs, strobe, chl, start, valid;
  logic [CodeBits-1:0] code;

  pastel_logic #(
      .HalfPeriods (HalfPeriods),
      .ResetPeriods(ResetPeriods)
  ) dut (
      .*
  );

  always #(ClockPeriod / 2.0) clk = !clk;

  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;

  task automatic check(input string name, input bit ok, input string values);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= PrintedFailures) $display("FAIL %s at %0t: %s", name, $realtime, values);
    end
  endtask

  function automatic string outputs();
    return $sformatf("drive %b dem %b eval %b reset %b bs %b strobe %b chl %b start %b valid %b code %0d", drive, dem,
                     eval, reset, bs, strobe, chl, start, valid, code);
  endfunction

  // comparator stand-in: the answer alternates, so the selection changes every period
  bit answer = 1'b0;

  always @(posedge eval) begin
    #ComparatorDelay;
    if (eval === 1'b1) begin
      answer = !answer;
      compp = answer;
      compn = !answer;
    end
  end

  always @(negedge eval) begin
    #ComparatorDelay;
    compp = 1'b1;
    compn = 1'b1;
  end

  // unknown outputs, mid-slot and just after every rising edge
  bit counting = 0;

  task automatic count_unknown();
    logic [CodeBits+8:0] sample;
    sample = {drive, dem, eval, reset, bs, strobe, chl, start, valid, code};
    for (int bit_index = 0; bit_index < $bits(sample); bit_index++)
      if (sample[bit_index] !== 1'b0 && sample[bit_index] !== 1'b1) begin
        unknown_outputs++;
        if (unknown_outputs <= PrintedFailures) $display("UNKNOWN at %0t: %s", $realtime, outputs());
      end
  endtask

  always @(negedge clk) if (counting) count_unknown();
  always @(posedge clk) if (counting) #1 count_unknown();

  task automatic check_reset_state(input string name);
    check(name,
          drive === 1'b0 && dem === 1'b0 && eval === 1'b0 && strobe === 1'b0 && reset === 1'b1 && bs === 1'b0 &&
          chl === 1'b0 && start === 1'b0 && valid === 1'b0 && code === '0, outputs());
  endtask

  // Slots count from the first slot 0 after release, which starts a conversion. The first
  // two periods after every release, a reset period and a decision period, are checked slot
  // by slot.
  int slot = -1;
  int periods = 0;
  int clocks = 0;
  bit decision_now, decision_before;

  always @(negedge clk) begin
    if (rst_n !== 1'b1 || (slot < 0 && start !== 1'b1)) slot = -1;
    else if (slot < 0) begin
      slot = 0;
      periods = 0;
    end else begin
      slot = (slot + 1) % Slots;
      if (slot == 0) periods++;
    end
    if (slot == 3) begin
      decision_before = decision_now;
      decision_now = bs;
    end
    if (counting && slot >= 0 && periods < 2) first_periods();
  end

  task automatic first_periods();
    bit expected_reset, expected_drive, expected_dem, expected_eval, expected_strobe;
    expected_reset = periods < ResetPeriods;
    expected_drive = slot < 8;
    expected_eval = !expected_reset && slot >= 1 && slot < 3;
    expected_strobe = !expected_reset && slot == 3;
    expected_dem = slot >= 3 && slot < ((!expected_reset && answer) ? 13 : 11);
    check($sformatf("release period %0d slot %0d", periods, slot),
          drive === expected_drive && dem === expected_dem && eval === expected_eval && strobe === expected_strobe &&
          reset === expected_reset && chl === 1'b0 && start === (periods == 0 && slot == 0) && valid === 1'b0 &&
          code === '0 && (expected_reset || slot < 3 || bs === answer),
          $sformatf("%s, decision %0d", outputs(), answer));
  endtask

  // one reset case: assert in the given period and slot, hold for some clocks, release
  // mid-slot, then follow the synchronous release edge by edge
  int resets = 0;
  int resets_dem_high = 0;
  int resets_selection_changed = 0;
  int resets_half[2];
  int resets_in_reset;

  task automatic reset_case(input int target_period, input int target_slot, input real offset, input int hold);
    // a nanosecond after the falling edge, so that slot has been counted
    do begin
      @(negedge clk);
      #1;
    end while (slot < 0 || periods < 2 || periods % ConversionPeriods != target_period || slot != target_slot);
    #offset;
    resets++;
    resets_half[target_period / HalfLength]++;
    if (reset === 1'b1) resets_in_reset++;
    if (dem === 1'b1) resets_dem_high++;
    if ((slot == 6 || slot == 7) && decision_now != decision_before) resets_selection_changed++;
    rst_n = 1'b0;
    #1 check_reset_state("assert");
    repeat (hold) begin
      @(posedge clk) #1 check_reset_state("held");
      @(negedge clk) check_reset_state("held");
    end
    if (hold > 0) #20;
    else #10;
    rst_n = 1'b1;
    @(posedge clk) #1 check_reset_state("first edge after release");
    @(posedge clk) #1 check_reset_state("second edge after release");
    @(posedge clk) #1 check("third edge after release", reset === 1'b1 && drive === 1'b1 && start === 1'b1, outputs());
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    repeat (3) @(negedge clk);
    #30 rst_n = 1'b0;
    counting = 1;
    #1 check_reset_state("first reset");
    @(negedge clk) #20 rst_n = 1'b1;

    // every slot of six periods, at three offsets after mid-slot, held for up to three clocks
    for (int index = 0; index < Cases; index++)
      reset_case(target_period[index / Slots], (index * 7) % Slots, 5.0 + 15.0 * (index % 3), (index / 3) % 4);
    repeat (2 * Slots) @(negedge clk);

    // each case must have been reached
    check("cases",
          resets == Cases && resets_half[0] > 0 && resets_half[1] > 0 && resets_in_reset > 0 && resets_dem_high > 0 &&
          resets_selection_changed > 0,
          $sformatf("%0d resets, %0d and %0d in the halves, %0d in reset, %0d with dem high, %0d just after a change of selection",
                    resets, resets_half[0], resets_half[1], resets_in_reset, resets_dem_high, resets_selection_changed));
    summary();
  end

  task automatic summary();
    if (failures > PrintedFailures) $display("%0d failures not printed", failures - PrintedFailures);
    $display("resets = %0d", resets);
    $display("resets_half0 = %0d", resets_half[0]);
    $display("resets_half1 = %0d", resets_half[1]);
    $display("resets_in_reset = %0d", resets_in_reset);
    $display("resets_dem_high = %0d", resets_dem_high);
    $display("resets_selection_changed = %0d", resets_selection_changed);
    $display("reset_checks = %0d", checks);
    $display("reset_failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  endtask

  // limit by clock count: each case waits at most a conversion and four periods
  initial begin
    repeat (Cases * (ConversionPeriods + 4) * Slots + 64) @(posedge clk);
    failures++;
    $display("FAIL run ended after %0d resets of %0d", resets, Cases);
    summary();
  end

endmodule
