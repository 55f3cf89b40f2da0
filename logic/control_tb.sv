`timescale 1ns / 1ps

module control_tb #(
    parameter int HalfPeriods = 64,
    parameter int ResetPeriods = 1
);

  localparam real ClockPeriod = 125.0;
  localparam real ComparatorDelay = 5.0;
  localparam int Slots = 16;
  localparam int CaptureSlot = 3;
  localparam int ResetSlot = 4;
  localparam int SelectSlot = 6;
  localparam int HalfLength = HalfPeriods + ResetPeriods;
  localparam int ConversionPeriods = 2 * HalfLength;
  localparam int ConversionClocks = ConversionPeriods * Slots;
  localparam int CodeBits = $clog2(HalfPeriods * (HalfPeriods + 1) + 1);
  localparam real FullScale = real'(HalfPeriods) * (HalfPeriods + 1);
  localparam int Disturbances = 10;
  localparam int PrintedFailures = 100;

  // check names
  localparam int Settings = 0;
  localparam int Known = 1;
  localparam int ClockEdges = 2;
  localparam int Held = 3;
  localparam int Reset = 4;
  localparam int Chl = 5;
  localparam int Start = 6;
  localparam int Drive = 7;
  localparam int DrivePulse = 8;
  localparam int Dem = 9;
  localparam int DemPulse = 10;
  localparam int Eval = 11;
  localparam int EvalCapture = 12;
  localparam int BsCapture = 13;
  localparam int BsHold = 14;
  localparam int Strobe = 15;
  localparam int StrobeCount = 16;
  localparam int Valid = 17;
  localparam int Code = 18;
  localparam int CodeHold = 19;
  localparam int AfterDisturbance = 20;
  localparam int Recovered = 21;
  localparam int MeanAgrees = 22;
  localparam int Complete = 23;
  localparam int Checks = 24;

  string check_name[Checks] = '{"settings", "known", "clock_edges", "held", "reset", "chl", "start", "drive",
                                "drive_pulse", "dem", "dem_pulse", "eval", "eval_capture", "bs_capture", "bs_hold",
                                "strobe", "strobe_count", "valid", "code", "code_hold", "after_disturbance",
                                "recovered", "mean", "complete"};
  int checked[Checks];
  int failures = 0;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic chop_en = 1'b1;
  logic [1:0] pair = 2'd1;
  logic compp = 1'b1;
  logic compn = 1'b1;
  logic drive, dem, eval, reset, bs, strobe, chl, start, valid;
  logic [CodeBits-1:0] code;
  bit ready = 0;

  pastel_logic #(
      .HalfPeriods (HalfPeriods),
      .ResetPeriods(ResetPeriods)
  ) dut (
      .*
  );

  pastel_model #(.Standalone(0)) model ();

  task automatic check(input int index, input bit ok, input string values);
    checked[index]++;
    if (!ok) begin
      failures++;
      if (failures <= PrintedFailures) $display("FAIL %s at %0t: %s", check_name[index], $realtime, values);
    end
  endtask

  function automatic string outputs();
    return $sformatf("drive %b dem %b eval %b reset %b bs %b strobe %b chl %b start %b valid %b code %0d", drive, dem,
                     eval, reset, bs, strobe, chl, start, valid, code);
  endfunction

  // rise slots of the reference pairs
  function automatic int reference_rise(input int pair_index, input bit ref2);
    case (pair_index)
      0: return ref2 ? 4 : 2;
      2: return ref2 ? 6 : 4;
      3: return ref2 ? 6 : 2;
      default: return ref2 ? 5 : 3;
    endcase
  endfunction

  function automatic bit reference_high(input int pair_index, input bit ref2, input int slot);
    return (slot - reference_rise(pair_index, ref2) + Slots) % Slots < 8;
  endfunction

  // a change of selection leaves a pulse as short as the references' overlap
  function automatic int shortest_pulse(input int pair_index);
    return 8 - (reference_rise(pair_index, 1) - reference_rise(pair_index, 0));
  endfunction

  // model and its own loop first, all at time 0
  real mu_model, mu_window, swing_model, step;
  int main_conversions;

  initial begin
    $timeformat(-9, 1, " ns", 0);
    model.setup();
    model.prepare();
    check(Settings,
          model.half_length == HalfPeriods && model.reset_periods == ResetPeriods && model.chop == 1 &&
          model.pair == 1 && model.decisions > 0 && model.decisions % (2 * HalfPeriods) == 0 &&
          model.gain_first == 0.0 && model.gain_second == 0.0 && model.offset_first == 0.0 &&
          model.reset_fraction == 0.0,
          $sformatf("model half_length %0d reset_periods %0d chop %0d pair %0d decisions %0d, gains %g and %g, offset %g, reset fraction %g, control %0d and %0d",
                    model.half_length, model.reset_periods, model.chop, model.pair, model.decisions,
                    model.gain_first, model.gain_second, model.offset_first, model.reset_fraction, HalfPeriods,
                    ResetPeriods));
    model.run_framed(mu_model, mu_window, swing_model);
    model.loop_start();
    main_conversions = model.decisions / (2 * HalfPeriods);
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

  // Framing as the contract gives it. The synchroniser holds for two rising edges after
  // release, and the slot after the second is the release slot, so slot 0 of the first
  // conversion follows the third.
  int edges = 0;
  int all_clocks = 0;
  bit running = 0;
  int slot, period, conversion_period, half, half_period;
  bit reset_period, last_period;
  real edge_time = -1.0;
  logic compp_at_edge, compn_at_edge, chop_at_edge;
  logic [1:0] pair_at_edge;

  // the loop runs on the control's own outputs: integrators held while reset is high, and
  // restarted in the first slot with reset low
  bit integrating = 0;
  bit main_run = 1;
  real x1_peak = 0.0;
  real x2_peak = 0.0;

  always @(posedge clk) begin
    edge_time = $realtime;
    compp_at_edge = compp;
    compn_at_edge = compn;
    chop_at_edge = chop_en;
    pair_at_edge = pair;
    if (running && rst_n === 1'b1 && reset === 1'b0) begin
      if (!integrating) begin
        model.loop_restart(half);
        model.drive_sign = (drive === (slot < 8)) ? 1.0 : -1.0;
        integrating = 1;
      end
      model.loop_slot(dem, slot, 0.0);
      if (main_run) begin
        if (model.x1 > x1_peak) x1_peak = model.x1;
        if (-model.x1 > x1_peak) x1_peak = -model.x1;
        if (model.x2 > x2_peak) x2_peak = model.x2;
        if (-model.x2 > x2_peak) x2_peak = -model.x2;
      end
    end else integrating = 0;
    if (rst_n !== 1'b1) edges = 0;
    else edges++;
  end

  // outputs are registered, so every change comes at a rising clock edge
  always @(drive, dem, eval, reset, bs, strobe, chl, start, valid, code)
    if (running && rst_n === 1'b1)
      check(ClockEdges, $realtime == edge_time, $sformatf("edge %0.3f ns after the clock", $realtime - edge_time));

  // disturbances
  bit reset_seen = 0;
  int disturbance_clock = -ConversionClocks;
  int codes_since_disturbance = 0;
  int disturbances = 0;

  // per-conversion state
  bit conversion_started = 0, conversion_clean = 0, chop_taken = 0;
  int pair_taken = 1, pair_before = 1;
  int strobes[2];
  int codes = 0, main_codes = 0;
  real code_total = 0.0;

  always @(negedge rst_n) begin
    reset_seen = 1;
    edges = 0;
    conversion_started = 0;
  end

  task automatic disturb();
    disturbances++;
    disturbance_clock = all_clocks;
    codes_since_disturbance = 0;
  endtask

  // per-slot state
  logic drive_before, dem_before, eval_before, bs_before, reset_expected_before;
  logic [CodeBits-1:0] code_before;
  bit select_before = 0;
  int drive_edge_clock = -1, dem_edge_clock = -1;
  real mu_control = 0.0, mu_bound = 0.0;
  bit done = 0;

  always @(negedge clk) begin
    all_clocks++;
    running = rst_n === 1'b1 && edges >= 3;
    if (running) begin
      slot = (edges - 3) % Slots;
      period = (edges - 3) / Slots;
      conversion_period = period % ConversionPeriods;
      half = conversion_period / HalfLength;
      half_period = conversion_period % HalfLength;
      reset_period = half_period < ResetPeriods;
      last_period = half_period == HalfLength - 1;
    end
    if (!done) slot_checks();
    drive_before = drive;
    dem_before = dem;
    eval_before = eval;
    bs_before = bs;
    code_before = code;
    reset_seen = 0;
  end

  task automatic slot_checks();
    bit said, invert, reset_expected, select_now;
    int shortest;

    // $isunknown of a concatenation reads 1 in Icarus 13 whatever the bits, so the
    // reduction is used instead
    check(Known, (^{drive, dem, eval, reset, bs, strobe, chl, start, valid, code}) !== 1'bx, outputs());
    check(CodeHold, code === code_before || valid === 1'b1 || reset_seen || rst_n !== 1'b1,
          $sformatf("code %0d to %0d without valid", code_before, code));

    if (!running) begin
      check(Held,
            reset === 1'b1 && drive === 1'b0 && dem === 1'b0 && eval === 1'b0 && strobe === 1'b0 && chl === 1'b0 &&
            start === 1'b0 && valid === 1'b0 && (rst_n === 1'b1 || code === '0), outputs());
      select_before = 0;
      reset_expected_before = 1;
      drive_edge_clock = -1;
      dem_edge_clock = -1;
      return;
    end

    // conversion boundary: the last conversion's code, then the new one's settings
    if (conversion_period == 0 && slot == 0) begin
      conversion_boundary();
      conversion_started = 1;
      conversion_clean = 1;
      strobes = '{0, 0};
      pair_before = pair_taken;
      chop_taken = chop_at_edge;
      pair_taken = pair_at_edge;
      model.code_clear();
      if (pair_taken != model.pair) begin
        model.pair = pair_taken;
        model.prepare();
        model.loop_start();
      end
    end else check(Valid, valid === 1'b0, $sformatf("valid in period %0d slot %0d", conversion_period, slot));
    if (half_period == 0 && slot == 0 && half == 1 && conversion_started)
      check(StrobeCount, strobes[0] == HalfPeriods, $sformatf("%0d strobes in half 0", strobes[0]));

    reset_expected = reset_period || (last_period && slot >= ResetSlot);
    invert = half == 1 && chop_taken;
    check(Reset, reset === reset_expected, $sformatf("reset %b in period %0d slot %0d", reset, conversion_period, slot));
    check(Chl, chl === half[0], $sformatf("chl %b in period %0d", chl, conversion_period));
    check(Start, start === (conversion_period == 0 && slot == 0), $sformatf("start %b in period %0d slot %0d", start, conversion_period, slot));
    check(Drive, drive === ((slot < 8) != invert),
          $sformatf("drive %b in period %0d slot %0d, chopped %0d", drive, conversion_period, slot, chop_taken));
    check(Eval, eval === (!reset_period && (slot == 1 || slot == 2)),
          $sformatf("eval %b in period %0d slot %0d", eval, conversion_period, slot));
    check(Strobe, strobe === (!reset_period && slot == CaptureSlot),
          $sformatf("strobe %b in period %0d slot %0d", strobe, conversion_period, slot));

    // capture: eval high through the slot before it, the comparator decided
    if (!reset_period && slot == CaptureSlot) begin
      said = compp_at_edge === 1'b1 && compn_at_edge === 1'b0;
      check(EvalCapture, eval_before === 1'b1 && compp_at_edge !== compn_at_edge,
            $sformatf("eval before the capture %b, compp %b compn %b", eval_before, compp_at_edge, compn_at_edge));
      check(BsCapture, bs === (said != invert),
            $sformatf("bs %b, compp %b compn %b, inverted %0d", bs, compp_at_edge, compn_at_edge, invert));
    end else check(BsHold, bs === bs_before, $sformatf("bs %b to %b in slot %0d", bs_before, bs, slot));

    if (strobe === 1'b1) begin
      strobes[half]++;
      model.code_add(half_period - ResetPeriods, bs);
    end

    // the selection register takes bs at the edge into slot 6 and is cleared after a slot
    // of reset; dem follows its value from the slot before
    select_now = reset_expected_before ? 1'b0 : (slot == SelectSlot) ? bs_before : select_before;
    check(Dem, dem === reference_high(pair_taken, select_before, slot),
          $sformatf("dem %b in period %0d slot %0d, pair %0d, selection %0d", dem, conversion_period, slot, pair_taken,
                    select_before));
    select_before = select_now;
    reset_expected_before = reset_expected;

    // no pulse of drive or dem shorter than the references allow
    if (drive !== drive_before) begin
      if (drive_edge_clock >= 0)
        check(DrivePulse, all_clocks - drive_edge_clock >= 8,
              $sformatf("drive pulse of %0d slots before period %0d slot %0d", all_clocks - drive_edge_clock, conversion_period, slot));
      drive_edge_clock = all_clocks;
    end
    if (dem !== dem_before) begin
      shortest = shortest_pulse(pair_taken);
      if (shortest_pulse(pair_before) < shortest) shortest = shortest_pulse(pair_before);
      if (dem_edge_clock >= 0)
        check(DemPulse, all_clocks - dem_edge_clock >= shortest,
              $sformatf("dem pulse of %0d slots before period %0d slot %0d", all_clocks - dem_edge_clock, conversion_period, slot));
      dem_edge_clock = all_clocks;
    end
  endtask

  // A code is due when the conversion before ran whole from its start with both halves
  // complete and no change of chop_en or pair.
  task automatic conversion_boundary();
    bit due;
    due = conversion_started && conversion_clean && strobes[0] == HalfPeriods && strobes[1] == HalfPeriods;
    if (conversion_started)
      check(StrobeCount, strobes[1] == HalfPeriods, $sformatf("%0d strobes in half 1", strobes[1]));
    check(Valid, valid === due, $sformatf("valid %b, due %0d", valid, due));
    if (valid !== 1'b1) return;
    codes++;
    codes_since_disturbance++;
    check(Code, longint'(code) == model.code_sum, $sformatf("code %0d, model %0d", code, model.code_sum));
    check(AfterDisturbance, all_clocks - disturbance_clock >= ConversionClocks,
          $sformatf("valid %0d clocks after a disturbance", all_clocks - disturbance_clock));
    if (main_run && main_codes < main_conversions) begin
      main_codes++;
      code_total += code;
    end
  endtask

  // disturbances: rst_n in half 0, in half 1, inside a reset and at the boundary of the
  // halves, then chop_en and pair changed in the middle of a conversion
  task automatic wait_for(input int target_period, input int target_slot);
    do begin
      @(negedge clk);
      #1;
    end while (!running || conversion_period != target_period || slot != target_slot);
  endtask

  task automatic wait_codes(input int count);
    int limit;
    limit = all_clocks + (count + 2) * ConversionClocks;
    while (codes_since_disturbance < count && all_clocks < limit) @(negedge clk);
    check(Recovered, codes_since_disturbance >= count,
          $sformatf("%0d codes after disturbance %0d", codes_since_disturbance, disturbances));
  endtask

  task automatic reset_case(input int target_period, input int target_slot, input real offset, input int hold);
    wait_for(target_period, target_slot);
    #offset;
    disturb();
    rst_n = 1'b0;
    repeat (hold) @(negedge clk);
    #20 rst_n = 1'b1;
    wait_codes(2);
  endtask

  task automatic setting_case(input int target_period, input bit chop_value, input logic [1:0] pair_value);
    wait_for(target_period, 5);
    #20;
    disturb();
    conversion_clean = 0;
    chop_en = chop_value;
    pair = pair_value;
    wait_codes(2);
  endtask

  initial begin
    wait (ready);
    wait (main_codes == main_conversions);
    main_run = 0;
    finish_mean();

    reset_case(ResetPeriods + HalfPeriods / 2, 9, 20.0, 3);
    reset_case(HalfLength + ResetPeriods + HalfPeriods / 3, 2, 20.0, 1);
    reset_case(HalfLength, 7, 20.0, 2);
    reset_case(HalfLength - 1, Slots - 1, 60.0, 2);
    reset_case(HalfLength - 1, Slots - 1, 63.5, 0);
    setting_case(ResetPeriods + HalfPeriods / 2, 1'b0, 2'd1);
    setting_case(HalfLength + ResetPeriods + HalfPeriods / 2, 1'b1, 2'd1);
    setting_case(ResetPeriods + 1, 1'b1, 2'd0);
    setting_case(HalfLength + 2, 1'b1, 2'd2);
    setting_case(HalfLength - 1, 1'b0, 2'd3);
    summary();
  end

  // The bench's model has ideal integrators and restarts every half from the same state, so
  // a half's code follows from its decisions. With X_k the first integrator at slot 6 of
  // decision period k, s the step and u the balance, X_k = X_0 +- s (k u - O_k), where O_k
  // counts the ones among the first k decisions; the code sums O_k over k = 1 to N, and the
  // second integrator sums x1 slot by slot. Two loops on the same bridge then differ in a
  // half's code by at most
  //   (|x2| peaks) / 16 g s + (|x1| peaks) / s (3.8125 + |P16| / 16 s) + 3 + |P13| / 16 s,
  // g the second integrator's gain a slot and Pn the two references' charge difference
  // summed over the first n slots of a period from slot 7, cumulated slot by slot. The model
  // prints no |x2| peak, so its own is bounded from its |x1| peak: while x2 exceeds
  // k |x1| + |threshold| (k = Rff / R2) every decision lowers x1 by at least s min(u, 1 - u)
  // a period, which x1's range allows for at most 2 |x1| / (s min(u, 1 - u)) + 3 periods,
  // and x2 grows by at most 16 g |x1| a period. The model's swing is x1 / 2.
  task automatic finish_mean();
    real gain, balance, least, partial_ref1, partial_ref2, partial16, partial13;
    real x1_model, x2_model, codes_apart;
    int window_slot;

    mu_control = code_total / (main_codes * FullScale);
    gain = model.clock_period / (model.r_2 * model.c_2);
    balance = model.balance(0);
    least = (balance < 1.0 - balance) ? balance : 1.0 - balance;
    partial_ref1 = 0.0;
    partial_ref2 = 0.0;
    partial16 = 0.0;
    partial13 = 0.0;
    for (int index = 0; index < Slots; index++) begin
      window_slot = (SelectSlot + 1 + index) % Slots;
      partial_ref1 += (reference_high(1, 0, window_slot) ? 1.0 : -1.0) * model.charge[window_slot] / model.c_int;
      partial_ref2 += (reference_high(1, 1, window_slot) ? 1.0 : -1.0) * model.charge[window_slot] / model.c_int;
      partial16 += partial_ref1 - partial_ref2;
      if (index < 13) partial13 += partial_ref1 - partial_ref2;
    end
    if (partial16 < 0.0) partial16 = -partial16;
    if (partial13 < 0.0) partial13 = -partial13;

    x1_model = 2.0 * swing_model;
    x2_model = model.r_ff / model.r_2 * x1_model + ((model.offset_comparator < 0.0) ? -model.offset_comparator :
               model.offset_comparator) + 16.0 * gain * x1_model * (2.0 * x1_model / (step * least) + 3.0);
    codes_apart = (x2_peak + x2_model) / (16.0 * gain * step) + (x1_peak + x1_model) / step *
                  (3.8125 + partial16 / (16.0 * step)) + 3.0 + partial13 / (16.0 * step);
    mu_bound = 2.0 * codes_apart / FullScale;
    check(MeanAgrees, mu_control - mu_model <= mu_bound && mu_model - mu_control <= mu_bound,
          $sformatf("mu_control %.6f, mu_model %.6f, bound %.6f", mu_control, mu_model, mu_bound));
  endtask

  task automatic summary();
    done = 1;
    check(Complete, main_codes == main_conversions && disturbances == Disturbances,
          $sformatf("%0d of %0d codes, %0d of %0d disturbances", main_codes, main_conversions, disturbances,
                    Disturbances));
    for (int index = 0; index < Checks; index++)
      if (checked[index] == 0) begin
        failures++;
        $display("FAIL %s never ran", check_name[index]);
      end
    if (failures > PrintedFailures) $display("%0d failures not printed", failures - PrintedFailures);
    for (int index = 0; index < Checks; index++) $display("checks_%s = %0d", check_name[index], checked[index]);
    $display("x1_peak = %e", x1_peak);
    $display("x2_peak = %e", x2_peak);
    $display("conversions = %0d", main_codes);
    $display("codes = %0d", codes);
    $display("disturbances = %0d", disturbances);
    $display("mu_control = %.6f", mu_control);
    $display("mu_model = %.6f", mu_model);
    $display("mu_bound = %.6f", mu_bound);
    $display("failures = %0d", failures);
    $finish;
  endtask

  // limit by clock count: a control that stops giving codes still ends the run
  initial begin
    wait (ready);
    repeat ((main_conversions + 5 * Disturbances + 4) * ConversionClocks) @(posedge clk);
    if (!done) summary();
  end

endmodule
