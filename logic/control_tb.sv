`timescale 1ns / 1ps

module control_tb;

  localparam real ClockPeriod = 125.0;
  localparam real ComparatorDelay = 5.0;
  localparam int Slots = 16;
  localparam int EvalSlot = 1;
  localparam int CaptureSlot = 3;
  localparam int ShortestPulse = 6;
  localparam int PrintedFailures = 100;

  // check names
  localparam int DrivePeriod = 0;
  localparam int DriveDuty = 1;
  localparam int DemRise = 2;
  localparam int DemFall = 3;
  localparam int DemPulse = 4;
  localparam int DemEdges = 5;
  localparam int EvalRise = 6;
  localparam int EvalCapture = 7;
  localparam int BsCapture = 8;
  localparam int BsHold = 9;
  localparam int StrobeSlot = 10;
  localparam int StrobeMarks = 11;
  localparam int ResetLow = 12;
  localparam int Known = 13;
  localparam int ClockEdges = 14;
  localparam int MeanAgrees = 15;
  localparam int Complete = 16;
  localparam int Checks = 17;

  string check_name[Checks] = '{"drive_period", "drive_duty", "dem_rise", "dem_fall", "dem_pulse",
                                "dem_edges", "eval_rise", "eval_capture", "bs_capture", "bs_hold",
                                "strobe_slot", "strobe_marks", "reset_low", "known", "clock_edges",
                                "mean", "complete"};
  int checked[Checks];
  int failures = 0;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic compp = 1'b1;
  logic compn = 1'b1;
  logic drive, dem, eval, reset, bs, strobe;
  bit ready = 0;

  control dut (.*);
  pastel_model #(.Standalone(0)) model ();

  task automatic check(input int index, input bit ok, input string values);
    checked[index]++;
    if (!ok) begin
      failures++;
      if (failures <= PrintedFailures) $display("FAIL %s at %0t: %s", check_name[index], $realtime, values);
    end
  endtask

  // model and its own loop first, all at time 0
  real mu_model, mu_window, swing_model, step;
  int warmup, counted;

  initial begin
    $timeformat(-9, 1, " ns", 0);
    model.setup();
    model.prepare();
    model.run_loop(mu_model, mu_window, swing_model);
    model.loop_start();
    warmup = model.warmup;
    counted = model.decisions;
    step = (model.charge_ref1 - model.charge_ref2) / model.c_int;
    if (step < 0.0) step = -step;
    ready = 1;
    #1 rst_n = 1'b0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
  end

  always begin
    wait (ready);
    #(ClockPeriod / 2.0) clk = !clk;
  end

  // comparator: both outputs high while eval is low
  bit answer;

  always @(posedge eval) begin
    #ComparatorDelay;
    if (eval === 1'b1) begin
      answer = model.decision();
      compp = answer;
      compn = !answer;
    end
  end

  always @(negedge eval) begin
    #ComparatorDelay;
    compp = 1'b1;
    compn = 1'b1;
  end

  // slot bookkeeping: slot 0 is the first slot with reset low, as in the
  // model's own loop, and every later slot 0 starts at drive's rising edge
  int slot = -1;
  int clocks = 0;
  int periods = 0;
  bit looping = 0;
  real edge_time = -1.0;
  logic compp_at_edge, compn_at_edge;
  real x1_peak = 0.0;

  always @(posedge clk) begin
    edge_time = $realtime;
    compp_at_edge = compp;
    compn_at_edge = compn;
    if (looping) begin
      model.loop_slot(dem, slot, 0.0);
      if (model.x1 > x1_peak) x1_peak = model.x1;
      if (-model.x1 > x1_peak) x1_peak = -model.x1;
    end
  end

  // outputs are registered, so every change comes at a rising clock edge
  always @(drive, dem, eval, reset, bs, strobe)
    if (slot >= 0)
      check(ClockEdges, $realtime == edge_time, $sformatf("edge %0.3f ns after the clock", $realtime - edge_time));

  // per-slot state
  logic drive_before, dem_before, eval_before, bs_before;
  int drive_rise_clock = -1;
  int drive_rise_slot;
  int dem_edge_clock = -1;
  int drive_rises, drive_falls, dem_rises, dem_falls, eval_rises, strobes;
  bit rise_ref2 = 0, fall_ref2 = 0, decided = 0;
  int decisions = 0;
  int ones = 0;
  real mu_control, mu_bound;
  bit done = 0;

  always @(negedge clk) begin
    if (slot < 0 && reset === 1'b0) slot = 0;
    else if (slot >= 0) slot = (slot + 1) % Slots;
    if (slot >= 0 && !done) slot_checks();
    drive_before = drive;
    dem_before = dem;
    eval_before = eval;
    bs_before = bs;
  end

  task automatic slot_checks();
    bit said;
    int expected;

    clocks++;
    if (slot == 1) looping = 1;
    if (slot == 0) begin
      periods++;
      rise_ref2 = decided;
      drive_rises = 0;
      drive_falls = 0;
      dem_rises = 0;
      dem_falls = 0;
      eval_rises = 0;
      strobes = 0;
    end

    // $isunknown of a concatenation reads 1 in Icarus 13 whatever the bits, so
    // the reduction is used instead
    check(Known, (^{drive, dem, eval, reset, bs, strobe}) !== 1'bx,
          $sformatf("drive %b dem %b eval %b reset %b bs %b strobe %b", drive, dem, eval, reset, bs, strobe));
    check(ResetLow, reset === 1'b0, $sformatf("reset %b in slot %0d", reset, slot));

    // drive: first rise in slot 1, because the release slot holds it low
    if (drive === 1'b1 && drive_before === 1'b0) begin
      drive_rises++;
      if (drive_rise_clock < 0)
        check(DrivePeriod, slot == 1, $sformatf("first rise in slot %0d, expected 1", slot));
      else
        check(DrivePeriod, slot == 0 && clocks - drive_rise_clock == Slots - drive_rise_slot,
              $sformatf("rise in slot %0d, %0d clocks after the last", slot, clocks - drive_rise_clock));
      drive_rise_clock = clocks;
      drive_rise_slot = slot;
    end
    if (drive === 1'b0 && drive_before === 1'b1) begin
      drive_falls++;
      check(DriveDuty, slot == Slots / 2,
            $sformatf("fall in slot %0d, %0d clocks high", slot, clocks - drive_rise_clock));
    end

    // dem: the rise follows the decision of the previous period, the fall this one's
    if (dem === 1'b1 && dem_before === 1'b0) begin
      dem_rises++;
      expected = rise_ref2 ? 5 : 3;
      check(DemRise, slot == expected,
            $sformatf("rise in slot %0d, expected %0d (previous decision %0d)", slot, expected, rise_ref2));
    end
    if (dem === 1'b0 && dem_before === 1'b1) begin
      dem_falls++;
      expected = fall_ref2 ? 13 : 11;
      check(DemFall, slot == expected,
            $sformatf("fall in slot %0d, expected %0d (decision %0d)", slot, expected, fall_ref2));
    end

    // the references overlap in slots 5 to 10, so a change of selection leaves
    // a pulse of six slots; anything shorter is a glitch
    if (dem !== dem_before && dem_before !== 1'bx) begin
      if (dem_edge_clock >= 0)
        check(DemPulse, clocks - dem_edge_clock >= ShortestPulse,
              $sformatf("pulse of %0d slots, dem %b before it", clocks - dem_edge_clock, dem));
      dem_edge_clock = clocks;
    end

    if (eval === 1'b1 && eval_before === 1'b0) begin
      eval_rises++;
      check(EvalRise, slot == EvalSlot, $sformatf("rise in slot %0d, expected %0d", slot, EvalSlot));
    end

    // capture: eval high through the slot before it, the comparator decided
    if (slot == CaptureSlot) begin
      said = compp_at_edge === 1'b1 && compn_at_edge === 1'b0;
      check(EvalCapture, eval_before === 1'b1 && compp_at_edge !== compn_at_edge,
            $sformatf("eval before the capture %b, compp %b compn %b", eval_before, compp_at_edge, compn_at_edge));
      check(BsCapture, bs === said, $sformatf("bs %b, compp %b compn %b", bs, compp_at_edge, compn_at_edge));
      decided = said;
      fall_ref2 = said;
    end else
      check(BsHold, bs === bs_before, $sformatf("bs %b to %b in slot %0d", bs_before, bs, slot));

    check(StrobeSlot, strobe === (slot == CaptureSlot), $sformatf("strobe %b in slot %0d", strobe, slot));
    if (strobe === 1'b1) begin
      strobes++;
      decisions++;
      if (decisions > warmup) ones += bs;
    end

    if (slot == Slots - 1) begin
      check(DrivePeriod, drive_rises == 1 && drive_falls == 1,
            $sformatf("%0d rises and %0d falls of drive in period %0d", drive_rises, drive_falls, periods));
      check(DemEdges, dem_rises == 1 && dem_falls == 1,
            $sformatf("%0d rises and %0d falls of dem in period %0d", dem_rises, dem_falls, periods));
      check(StrobeMarks, eval_rises == 1 && strobes == 1,
            $sformatf("%0d eval rises and %0d strobes in period %0d", eval_rises, strobes, periods));
      if (decisions >= warmup + counted) finish_run();
    end
  endtask

  // Each decision sets the reference for exactly one period's charge, so over N
  // decisions the ones differ from N times the balance point by at most the
  // first integrator's range in reference steps, plus the period left open at
  // the end. Each loop's mean is then within (2 peak|x1| / step + 1) / N of the
  // balance, and the two means within the sum. The model's swing is x1 / 2.
  task automatic finish_run();
    done = 1;
    mu_control = real'(ones) / counted;
    mu_bound = (2.0 * x1_peak / step + 2.0 * (2.0 * swing_model) / step + 2.0) / counted;
    check(MeanAgrees, mu_control - mu_model <= mu_bound && mu_model - mu_control <= mu_bound,
          $sformatf("mu_control %.6f, mu_model %.6f, bound %.6f", mu_control, mu_model, mu_bound));
    summary();
  endtask

  task automatic summary();
    check(Complete, decisions >= warmup + counted, $sformatf("%0d of %0d decisions", decisions, warmup + counted));
    for (int index = 0; index < Checks; index++)
      if (checked[index] == 0) begin
        failures++;
        $display("FAIL %s never ran", check_name[index]);
      end
    if (failures > PrintedFailures) $display("%0d failures not printed", failures - PrintedFailures);
    for (int index = 0; index < Checks; index++) $display("checks_%s = %0d", check_name[index], checked[index]);
    $display("decisions = %0d", decisions > warmup ? decisions - warmup : 0);
    $display("mu_control = %.6f", mu_control);
    $display("mu_model = %.6f", mu_model);
    $display("mu_bound = %.6f", mu_bound);
    $display("failures = %0d", failures);
    $finish;
  endtask

  // limit by clock count: a control that stops strobing still ends the run
  initial begin
    wait (ready);
    repeat ((model.warmup + model.decisions + 4) * Slots + 16) @(posedge clk);
    if (!done) begin
      done = 1;
      summary();
    end
  end

endmodule
