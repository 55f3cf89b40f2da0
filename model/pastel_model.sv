`timescale 1ns / 1ps

// Real-number model of the Wien bridge and the second-order phase-domain loop.
// The bridge is integrated in time with the square drive, so every harmonic is
// kept. Its steady-state period is then demodulated clock slot by clock slot by
// the same selection sequence as the conversion control.
module pastel_model;

  localparam int MaxSections = 16;
  localparam int MaxSteps = 32768;
  localparam int Phases = 16;

  // corner and circuit values, each from a block run at the same corner
  real vdd = 1.8;
  real clock_period = 125e-9;
  real r_series = 120e3;
  real r_output = 120e3;
  real alpha = 0.0;
  real delta_temperature = 0.0;
  real c_series = 2.65e-12;
  real c_parallel = 2.65e-12;
  real c_section = 0.0;
  real c_end = 0.0;
  real c_node_x = 0.0;
  real c_node_out = 0.0;
  real r_drive = 0.0;
  real r_switch = 0.0;
  real r_input = 0.0;
  real skew_drive = 0.0;
  real skew_dem = 0.0;
  real skew_halves = 0.0;
  real c_int = 24e-12;
  real r_2 = 1e6;
  real c_2 = 4e-12;
  real r_ff = 1e6;
  int sections = 5;
  int steps = 4096;
  int settle_periods = 12;
  int decisions = 16384;
  int warmup = 32;
  int window_first = 33;
  int window_length = 128;
  real probe_time = -1.0;

  real period, dt;
  real current_p[MaxSteps];
  real charge[Phases];
  real charge_ref1, charge_ref2, current_peak;

  // bridge state: node voltages of the series ladder's inner nodes, node a,
  // node x and the output ladder's inner nodes; node o at the switch is solved
  // as a divider because its own time constant is far below a step
  localparam int MaxNodes = 2 * MaxSections;
  real voltage[MaxNodes];
  real next_voltage[MaxNodes];
  real step_matrix[MaxNodes][MaxNodes];
  real drive_vector[MaxNodes];
  real work_matrix[MaxNodes][2*MaxNodes];
  int nodes, node_a, node_x, node_last;
  real r_last;

  function automatic real drive_level(input real t);
    real phase_time;
    phase_time = t - skew_drive;
    phase_time = phase_time - period * $floor(phase_time / period);
    return (phase_time < period / 2.0) ? vdd : 0.0;
  endfunction

  task automatic stamp_conductance(input int a, input int b, input real g);
    work_matrix[a][a] += g;
    if (b >= 0) begin
      work_matrix[b][b] += g;
      work_matrix[a][b] -= g;
      work_matrix[b][a] -= g;
    end
  endtask

  task automatic stamp_capacitance(input int a, input int b, input real c);
    work_matrix[a][nodes+a] += c / dt;
    if (b >= 0) begin
      work_matrix[b][nodes+b] += c / dt;
      work_matrix[a][nodes+b] -= c / dt;
      work_matrix[b][nodes+a] -= c / dt;
    end
  endtask

  // backward Euler, (C/dt + G) v' = (C/dt) v + b u, is stable for any
  // parasitic capacitance; the step matrix and drive vector are solved once
  task automatic build_step();
    real r_section, g_drive, pivot, factor;
    real capacitance[MaxNodes][MaxNodes];
    nodes = 2 * sections;
    node_a = sections - 1;
    node_x = sections;
    node_last = nodes - 1;
    r_section = r_series / sections;
    r_last = r_output / sections + r_switch + r_input;
    for (int i = 0; i < nodes; i++)
      for (int j = 0; j < 2 * nodes; j++) work_matrix[i][j] = 0.0;

    // capacitances, kept in the right half while G + C/dt builds in the left
    for (int k = 0; k < sections - 1; k++) stamp_capacitance(k, -1, c_section);
    stamp_capacitance(node_a, -1, c_end);
    stamp_capacitance(node_a, node_x, c_series);
    stamp_capacitance(node_x, -1, c_parallel + c_node_x);
    for (int k = node_x + 1; k < node_last; k++) stamp_capacitance(k, -1, c_section);
    stamp_capacitance(node_last, -1, c_section + c_node_out);
    for (int i = 0; i < nodes; i++)
      for (int j = 0; j < nodes; j++) begin
        capacitance[i][j] = work_matrix[i][nodes+j];
        work_matrix[i][j] = capacitance[i][j];
        work_matrix[i][nodes+j] = (i == j) ? 1.0 : 0.0;
      end

    // conductances
    g_drive = 1.0 / (r_section + r_drive);
    stamp_conductance(0, -1, g_drive);
    for (int k = 0; k < node_a; k++) stamp_conductance(k, k + 1, 1.0 / r_section);
    for (int k = node_x; k < node_last; k++) stamp_conductance(k, k + 1, 1.0 / r_section);
    stamp_conductance(node_last, -1, 1.0 / r_last);

    // Gauss-Jordan inverse of G + C/dt into the right half
    for (int col = 0; col < nodes; col++) begin
      pivot = work_matrix[col][col];
      for (int j = 0; j < 2 * nodes; j++) work_matrix[col][j] /= pivot;
      for (int i = 0; i < nodes; i++)
        if (i != col) begin
          factor = work_matrix[i][col];
          for (int j = 0; j < 2 * nodes; j++) work_matrix[i][j] -= factor * work_matrix[col][j];
        end
    end
    for (int i = 0; i < nodes; i++) begin
      drive_vector[i] = work_matrix[i][nodes] * g_drive;
      for (int j = 0; j < nodes; j++) begin
        step_matrix[i][j] = 0.0;
        for (int k = 0; k < nodes; k++) step_matrix[i][j] += work_matrix[i][nodes+k] * capacitance[k][j];
      end
    end
  endtask

  task automatic step_bridge(input real t);
    real drive;
    drive = drive_level(t + dt / 2.0);
    for (int i = 0; i < nodes; i++) begin
      next_voltage[i] = drive_vector[i] * drive;
      for (int j = 0; j < nodes; j++) next_voltage[i] += step_matrix[i][j] * voltage[j];
    end
    for (int i = 0; i < nodes; i++) voltage[i] = next_voltage[i];
  endtask

  // steady-state period of the p half's output current
  task automatic bridge_period();
    build_step();
    for (int k = 0; k < nodes; k++) voltage[k] = 0.0;
    for (int p = 0; p < settle_periods; p++)
      for (int n = 0; n < steps; n++) begin
        step_bridge((p * steps + n) * dt);
        if (p == settle_periods - 1) current_p[n] = voltage[node_last] / r_last;
      end
  endtask

  // p half minus n half; the n half is the p half inverted and shifted by the
  // driver skew between the halves
  function automatic real current_difference(input int n);
    int shift, index;
    shift = $rtoi(skew_halves / dt);
    index = (n - shift) % steps;
    if (index < 0) index += steps;
    return current_p[n] + current_p[index];
  endfunction

  // charge into the integrator in each clock slot, slots aligned to dem edges
  task automatic slot_charges();
    int slot;
    real t;
    real ac_mean;
    ac_mean = 0.0;
    for (int n = 0; n < steps; n++) ac_mean += current_p[n] / steps;
    for (int n = 0; n < steps; n++) current_p[n] -= ac_mean;
    current_peak = 0.0;
    for (int k = 0; k < Phases; k++) charge[k] = 0.0;
    for (int n = 0; n < steps; n++) begin
      t = (n + 0.5) * dt - skew_dem;
      t = t - period * $floor(t / period);
      slot = $rtoi($floor(t / clock_period)) % Phases;
      charge[slot] += current_difference(n) * dt;
      if (current_p[n] > current_peak) current_peak = current_p[n];
      if (-current_p[n] > current_peak) current_peak = -current_p[n];
    end
    charge_ref1 = 0.0;
    charge_ref2 = 0.0;
    for (int k = 0; k < Phases; k++) begin
      charge_ref1 += (((k - 3 + Phases) % Phases) < 8) ? charge[k] : -charge[k];
      charge_ref2 += (((k - 5 + Phases) % Phases) < 8) ? charge[k] : -charge[k];
    end
  endtask

  // the loop, slot by slot, with the control's phase, selection and capture
  task automatic run_loop(output real mu_long, output real mu_window, output real swing_peak);
    int phase, count_long, count_window, ones_long, ones_window, decision_index;
    bit select_ref2, bs, dem;
    real x1, x2, y, polarity;
    phase = 0;
    select_ref2 = 0;
    bs = 0;
    x1 = 0.0;
    x2 = 0.0;
    y = 0.0;
    polarity = (charge_ref1 > charge_ref2) ? 1.0 : -1.0;
    count_long = 0;
    ones_long = 0;
    count_window = 0;
    ones_window = 0;
    decision_index = 0;
    swing_peak = 0.0;
    while (decision_index < decisions + warmup) begin
      phase = (phase + 1) % Phases;
      if (phase == 6) select_ref2 = bs;
      dem = select_ref2 ? (((phase - 5 + Phases) % Phases) < 8) : (((phase - 3 + Phases) % Phases) < 8);
      x1 += (dem ? 1.0 : -1.0) * charge[phase] / c_int;
      x2 += x1 * clock_period / (r_2 * c_2);
      if (x1 / 2.0 > swing_peak) swing_peak = x1 / 2.0;
      if (-x1 / 2.0 > swing_peak) swing_peak = -x1 / 2.0;
      if (phase == 2) begin
        y = x2 + r_ff / r_2 * x1;
        bs = (polarity * y > 0.0);
        decision_index++;
        if (decision_index > warmup) begin
          count_long++;
          ones_long += bs;
        end
        if (decision_index >= window_first && decision_index < window_first + window_length) begin
          count_window++;
          ones_window += bs;
        end
      end
    end
    mu_long = real'(ones_long) / count_long;
    mu_window = real'(ones_window) / count_window;
  endtask

  initial begin
    real mu_long, mu_window, swing_peak;
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("clock_period=%f", clock_period));
    void'($value$plusargs("r_series=%f", r_series));
    void'($value$plusargs("r_output=%f", r_output));
    void'($value$plusargs("alpha=%f", alpha));
    void'($value$plusargs("delta_temperature=%f", delta_temperature));
    void'($value$plusargs("c_series=%f", c_series));
    void'($value$plusargs("c_parallel=%f", c_parallel));
    void'($value$plusargs("c_section=%f", c_section));
    void'($value$plusargs("c_end=%f", c_end));
    void'($value$plusargs("c_node_x=%f", c_node_x));
    void'($value$plusargs("c_node_out=%f", c_node_out));
    void'($value$plusargs("r_drive=%f", r_drive));
    void'($value$plusargs("r_switch=%f", r_switch));
    void'($value$plusargs("r_input=%f", r_input));
    void'($value$plusargs("skew_drive=%f", skew_drive));
    void'($value$plusargs("skew_dem=%f", skew_dem));
    void'($value$plusargs("skew_halves=%f", skew_halves));
    void'($value$plusargs("c_int=%f", c_int));
    void'($value$plusargs("r_2=%f", r_2));
    void'($value$plusargs("c_2=%f", c_2));
    void'($value$plusargs("r_ff=%f", r_ff));
    void'($value$plusargs("probe_time=%f", probe_time));
    void'($value$plusargs("sections=%d", sections));
    void'($value$plusargs("steps=%d", steps));
    void'($value$plusargs("settle_periods=%d", settle_periods));
    void'($value$plusargs("decisions=%d", decisions));

    // a ladder needs two sections, and capacitances are never negative
    if (sections < 2 || sections >= MaxSections || steps > MaxSteps || c_section < 0.0 ||
        c_end < 0.0 || c_node_x < 0.0 || c_node_out < 0.0 || c_series <= 0.0 || c_parallel <= 0.0 ||
        r_series <= 0.0 || r_output <= 0.0) begin
      $display("model_error = 1");
      $fatal(1, "pastel_model: parameters out of range");
    end

    // the resistors away from the corner's own temperature, for slopes
    r_series = r_series * (1.0 + alpha * delta_temperature);
    r_output = r_output * (1.0 + alpha * delta_temperature);

    period = Phases * clock_period;
    dt = period / steps;
    bridge_period();
    slot_charges();
    run_loop(mu_long, mu_window, swing_peak);
    if (probe_time >= 0.0) $display("current_probe = %e", current_p[($rtoi(probe_time / dt + 0.5) - 1 + steps) % steps]);
    $display("charge_ref1 = %e", charge_ref1);
    $display("charge_ref2 = %e", charge_ref2);
    $display("current_peak = %e", current_peak);
    $display("mu_model = %.6f", mu_long);
    $display("mu_model_window = %.6f", mu_window);
    $display("swing_model = %e", swing_peak);
    $finish;
  end

endmodule
