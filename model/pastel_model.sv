`timescale 1ns / 1ps

// Real-number model of the Wien bridge and the second-order phase-domain loop.
// The bridge is integrated in time with the square drive, so every harmonic is
// kept. Its steady-state period is then demodulated clock slot by clock slot by
// the same selection sequence as the conversion control. Instantiated with
// Standalone = 0, its tasks serve a testbench that closes the loop itself.
module pastel_model #(parameter int Standalone = 1);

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
  real skew_drive_inverted = 0.0;
  real c_int = 24e-12;
  real r_2 = 1e6;
  real c_2 = 4e-12;
  real r_ff = 1e6;
  real r_vcm = 2e6;
  real gain_first = 0.0;
  real gain_second = 0.0;
  real offset_first = 0.0;
  real offset_comparator = 0.0;
  real alpha_square = 0.0;
  real temperature = 27.0;
  int sections = 5;
  int steps = 4096;
  int decisions = 16384;
  int warmup = 32;
  int window_first = 33;
  int window_length = 128;
  int sweep = 0;
  int fast = 0;
  real probe_time = -1.0;
  string noise_file = "";
  string bits_file = "";

  // conversion framing
  int pair = 1;
  int half_length = 0;
  int reset_periods = 1;
  int chop = 1;
  real reset_fraction = 0.0;
  real residue_first0 = 0.0;
  real residue_first1 = 0.0;
  real residue_second0 = 0.0;
  real residue_second1 = 0.0;
  string codes_file = "";

  real period, dt;
  real r_series_0, r_output_0, r_input_0;
  real current_p[MaxSteps];
  real charge[Phases];
  real charge_ref1, charge_ref2, current_peak;

  // the same with the drive inverted, from its own skew, before the sign
  real charge_inverted[Phases];
  real charge_inverted_ref1, charge_inverted_ref2;

  // charge of one slot for a unit differential voltage at the virtual grounds,
  // chopped by dem into the bridge and back, with either reference selected
  real offset_charge[2][Phases];
  real end_voltage[MaxSteps];

  // loop state
  real x1, x2, y, polarity;
  real drive_sign = 1.0;
  bit select_ref2;
  longint code_sum;
  real injected[];

  // bridge state: node voltages of the series ladder's inner nodes, node a,
  // node x and the output ladder's inner nodes; node o at the switch is solved
  // as a divider because its own time constant is far below a step
  localparam int MaxNodes = 2 * MaxSections;
  real voltage[MaxNodes];
  real next_voltage[MaxNodes];
  real step_matrix[MaxNodes][MaxNodes];
  real drive_vector[MaxNodes];
  real end_vector[MaxNodes];
  real period_matrix[MaxNodes][MaxNodes];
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
      end_vector[i] = work_matrix[i][nodes+node_last] / r_last;
      for (int j = 0; j < nodes; j++) begin
        step_matrix[i][j] = 0.0;
        for (int k = 0; k < nodes; k++) step_matrix[i][j] += work_matrix[i][nodes+k] * capacitance[k][j];
      end
    end
  endtask

  task automatic step_bridge(input real t, input real drive_scale, input real end_level);
    real drive;
    drive = drive_scale * drive_level(t + dt / 2.0);
    for (int i = 0; i < nodes; i++) begin
      next_voltage[i] = drive_vector[i] * drive + end_vector[i] * end_level;
      for (int j = 0; j < nodes; j++) next_voltage[i] += step_matrix[i][j] * voltage[j];
    end
    for (int i = 0; i < nodes; i++) voltage[i] = next_voltage[i];
  endtask

  // state after one period from zero, then the periodic start v0 = (I - M^steps)^-1 v1;
  // steps is a power of two, so M^steps comes from repeated squaring
  task automatic periodic_start(input real drive_scale);
    real forced[MaxNodes];
    real squared[MaxNodes][MaxNodes];
    real pivot, factor;
    int power;
    for (int k = 0; k < nodes; k++) voltage[k] = 0.0;
    for (int n = 0; n < steps; n++) step_bridge(n * dt, drive_scale, end_voltage[n]);
    for (int k = 0; k < nodes; k++) forced[k] = voltage[k];
    for (int i = 0; i < nodes; i++)
      for (int j = 0; j < nodes; j++) period_matrix[i][j] = step_matrix[i][j];
    for (power = 1; power < steps; power *= 2) begin
      for (int i = 0; i < nodes; i++)
        for (int j = 0; j < nodes; j++) begin
          squared[i][j] = 0.0;
          for (int k = 0; k < nodes; k++) squared[i][j] += period_matrix[i][k] * period_matrix[k][j];
        end
      for (int i = 0; i < nodes; i++)
        for (int j = 0; j < nodes; j++) period_matrix[i][j] = squared[i][j];
    end
    for (int i = 0; i < nodes; i++) begin
      for (int j = 0; j < nodes; j++) work_matrix[i][j] = ((i == j) ? 1.0 : 0.0) - period_matrix[i][j];
      work_matrix[i][nodes] = forced[i];
    end
    for (int col = 0; col < nodes; col++) begin
      pivot = work_matrix[col][col];
      for (int j = 0; j <= nodes; j++) work_matrix[col][j] /= pivot;
      for (int i = 0; i < nodes; i++)
        if (i != col) begin
          factor = work_matrix[i][col];
          for (int j = 0; j <= nodes; j++) work_matrix[i][j] -= factor * work_matrix[col][j];
        end
    end
    for (int k = 0; k < nodes; k++) voltage[k] = work_matrix[k][nodes];
  endtask

  // steady-state period of the p half's output current, driven by the square
  // wave, by the end voltage at the switch, or both
  task automatic bridge_period(input real drive_scale);
    build_step();
    periodic_start(drive_scale);
    for (int n = 0; n < steps; n++) begin
      step_bridge(n * dt, drive_scale, end_voltage[n]);
      current_p[n] = (voltage[node_last] - end_voltage[n]) / r_last;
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

  // rise slots of the reference pairs, 45 to 135 degrees after Luo, Section 4.2.8
  function automatic int reference_rise(input bit ref2);
    case (pair)
      0: return ref2 ? 4 : 2;
      2: return ref2 ? 6 : 4;
      3: return ref2 ? 6 : 2;
      default: return ref2 ? 5 : 3;
    endcase
  endfunction

  function automatic bit reference_high(input bit ref2, input int slot);
    return ((slot - reference_rise(ref2) + Phases) % Phases) < 8;
  endfunction

  // clock slot of time step n, slots aligned to dem edges
  function automatic int slot_of(input int n);
    real t;
    t = (n + 0.5) * dt - skew_dem;
    t = t - period * $floor(t / period);
    return $rtoi($floor(t / clock_period)) % Phases;
  endfunction

  // charge into the integrator in each clock slot
  task automatic slot_charges();
    real ac_mean;
    ac_mean = 0.0;
    for (int n = 0; n < steps; n++) ac_mean += current_p[n] / steps;
    for (int n = 0; n < steps; n++) current_p[n] -= ac_mean;
    current_peak = 0.0;
    for (int k = 0; k < Phases; k++) charge[k] = 0.0;
    for (int n = 0; n < steps; n++) begin
      charge[slot_of(n)] += current_difference(n) * dt;
      if (current_p[n] > current_peak) current_peak = current_p[n];
      if (-current_p[n] > current_peak) current_peak = -current_p[n];
    end
    charge_ref1 = 0.0;
    charge_ref2 = 0.0;
    for (int k = 0; k < Phases; k++) begin
      charge_ref1 += reference_high(0, k) ? charge[k] : -charge[k];
      charge_ref2 += reference_high(1, k) ? charge[k] : -charge[k];
    end
  endtask

  // a unit differential voltage at the virtual grounds, chopped by dem onto
  // the bridge's outputs and its current demodulated back, plus the direct
  // path through the vcm resistors; the n half mirrors the p half
  task automatic offset_charges();
    for (int ref2 = 0; ref2 < 2; ref2++) begin
      for (int n = 0; n < steps; n++) end_voltage[n] = reference_high(ref2, slot_of(n)) ? 0.5 : -0.5;
      bridge_period(0.0);
      for (int k = 0; k < Phases; k++) offset_charge[ref2][k] = -clock_period / r_vcm;
      for (int n = 0; n < steps; n++)
        offset_charge[ref2][slot_of(n)] += 2.0 * end_voltage[n] * 2.0 * current_p[n] * dt;
    end
    for (int n = 0; n < steps; n++) end_voltage[n] = 0.0;
  endtask

  // the resistors and, with gm tracking 1/R, the input resistance at an
  // offset from the corner's temperature
  task automatic set_temperature(input real delta);
    real scale;
    scale = 1.0 + alpha * delta + alpha_square * delta * delta;
    r_series = r_series_0 * scale;
    r_output = r_output_0 * scale;
    r_input = r_input_0 * scale;
  endtask

  // the resistors' own coefficient at an offset from the corner's temperature
  function automatic real local_alpha(input real delta);
    return (alpha + 2.0 * alpha_square * delta) / (1.0 + alpha * delta + alpha_square * delta * delta);
  endfunction

  task automatic bridge_signal(input real delta);
    set_temperature(delta);
    bridge_period(1.0);
    slot_charges();
  endtask

  // every charge of the loop at the corner's own temperature; the inverted
  // drive's own skew comes first, so that the plain drive's period is the one kept
  task automatic prepare();
    real skew;
    set_temperature(0.0);
    offset_charges();
    if (skew_drive_inverted != skew_drive) begin
      skew = skew_drive;
      skew_drive = skew_drive_inverted;
      bridge_signal(0.0);
      skew_drive = skew;
      for (int k = 0; k < Phases; k++) charge_inverted[k] = charge[k];
    end
    bridge_signal(0.0);
    if (skew_drive_inverted == skew_drive)
      for (int k = 0; k < Phases; k++) charge_inverted[k] = charge[k];
    charge_inverted_ref1 = 0.0;
    charge_inverted_ref2 = 0.0;
    for (int k = 0; k < Phases; k++) begin
      charge_inverted_ref1 += reference_high(0, k) ? charge_inverted[k] : -charge_inverted[k];
      charge_inverted_ref2 += reference_high(1, k) ? charge_inverted[k] : -charge_inverted[k];
    end
  endtask

  function automatic real offset_total(input bit ref2);
    offset_total = 0.0;
    for (int k = 0; k < Phases; k++) offset_total += offset_charge[ref2][k];
  endfunction

  // the mean at which the two references' charges balance, with the first
  // OTA's offset if asked
  function automatic real balance(input bit with_offset);
    real q1, q2;
    q1 = charge_ref1 + (with_offset ? offset_first * offset_total(0) : 0.0);
    q2 = charge_ref2 + (with_offset ? offset_first * offset_total(1) : 0.0);
    return q1 / (q1 - q2);
  endfunction

  // the same averaged over a chopped conversion's two halves, where the
  // bridge's charges change sign and the offset's do not
  function automatic real balance_chopped(input bit with_offset);
    real q1, q2;
    q1 = -charge_inverted_ref1 + (with_offset ? offset_first * offset_total(0) : 0.0);
    q2 = -charge_inverted_ref2 + (with_offset ? offset_first * offset_total(1) : 0.0);
    return (balance(with_offset) + q1 / (q1 - q2)) / 2.0;
  endfunction

  // phase of the differential current's fundamental against the drive's, in
  // radians, so that a lagging current has a negative phase
  function automatic real fundamental_phase();
    real in_phase, quadrature, angle;
    in_phase = 0.0;
    quadrature = 0.0;
    for (int n = 0; n < steps; n++) begin
      angle = 2.0 * 3.14159265358979 * (n + 0.5) / steps;
      in_phase += current_difference(n) * $cos(angle);
      quadrature += current_difference(n) * $sin(angle);
    end
    return $atan2(-quadrature, in_phase);
  endfunction

  task automatic loop_start();
    x1 = 0.0;
    x2 = 0.0;
    y = 0.0;
    select_ref2 = 0;
    drive_sign = 1.0;
    polarity = (charge_ref1 > charge_ref2) ? 1.0 : -1.0;
  endtask

  // the reset between halves leaves a fraction of each state, and its switches
  // leave a residue of their own
  task automatic loop_restart(input int half);
    x1 = reset_fraction * x1 + ((half == 0) ? residue_first0 : residue_first1);
    x2 = reset_fraction * x2 + ((half == 0) ? residue_second0 : residue_second1);
    y = x2 + r_ff / r_2 * x1;
    select_ref2 = 0;
  endtask

  task automatic code_clear();
    code_sum = 0;
  endtask

  // second-order incremental weight of decision index within its half
  task automatic code_add(input int index, input bit bs);
    if (bs) code_sum += half_length - index;
  endtask

  // one clock slot: the demodulated bridge charge, the charge that the virtual
  // grounds' own voltage (offset, and the output over the first OTA's gain)
  // drives through the bridge and the vcm resistors, an injected current, and
  // the second integrator with its own leak
  task automatic loop_slot(input bit dem, input int slot, input real current);
    real virtual_ground;

    // the references differ in the slot before the later one rises, so dem
    // there tells the selection; the offset's charge does not follow the drive
    if (slot == reference_rise(1) - 1) select_ref2 = !dem;
    virtual_ground = offset_first + ((gain_first > 0.0) ? x1 / gain_first : 0.0);
    x1 += (drive_sign * (dem ? 1.0 : -1.0) * ((drive_sign < 0.0) ? charge_inverted[slot] : charge[slot])
           + offset_charge[select_ref2][slot] * virtual_ground + current * clock_period) / c_int;
    if (gain_second > 0.0)
      x2 += (x1 - x2 / gain_second) * clock_period / (r_2 * c_2) * gain_second / (1.0 + gain_second);
    else
      x2 += x1 * clock_period / (r_2 * c_2);
    y = x2 + r_ff / r_2 * x1;
  endtask

  function automatic bit decision();
    return polarity * (y - offset_comparator) > 0.0;
  endfunction

  // the counted decisions, with the bits file if one is asked for
  int ones_long, count_long, ones_window, count_window, bits_handle;

  function automatic int open_output(input string path);
    if (path == "") return 0;
    open_output = $fopen(path, "w");
    if (open_output == 0) begin
      $display("model_error = 1");
      $fatal(1, "pastel_model: cannot write %s", path);
    end
  endfunction

  task automatic record_start();
    ones_long = 0;
    count_long = 0;
    ones_window = 0;
    count_window = 0;
    bits_handle = open_output(bits_file);
  endtask

  task automatic record(input bit bs, input int index);
    if (index > warmup) begin
      count_long++;
      ones_long += bs;
      if (bits_handle != 0) $fwrite(bits_handle, "%0d\n", bs);
    end
    if (index >= window_first && index < window_first + window_length) begin
      count_window++;
      ones_window += bs;
    end
  endtask

  task automatic record_end(output real mu_long, output real mu_window);
    if (bits_handle != 0) $fclose(bits_handle);
    mu_long = real'(ones_long) / count_long;
    mu_window = (count_window > 0) ? real'(ones_window) / count_window : 0.0;
  endtask

  // the loop, slot by slot, with the control's phase, selection and capture
  task automatic run_loop(output real mu_long, output real mu_window, output real swing_peak);
    int phase, decision_index;
    bit selected, bs, dem;
    real current;
    loop_start();
    record_start();
    phase = 0;
    selected = 0;
    bs = 0;
    decision_index = 0;
    swing_peak = 0.0;
    while (decision_index < decisions + warmup) begin
      phase = (phase + 1) % Phases;
      if (phase == 6) selected = bs;
      dem = reference_high(selected, phase);
      current = (decision_index < injected.size()) ? injected[decision_index] : 0.0;
      loop_slot(dem, phase, current);
      if (x1 / 2.0 > swing_peak) swing_peak = x1 / 2.0;
      if (-x1 / 2.0 > swing_peak) swing_peak = -x1 / 2.0;
      if (phase == 2) begin
        bs = decision();
        decision_index++;
        record(bs, decision_index);
      end
    end
    record_end(mu_long, mu_window);
  endtask

  // The same loop a decision at a time: between two decisions the slots are
  // linear in the state and the injected current, so each window is an affine
  // map set by the drive's sign and the last three selections (the selection
  // the offset charge follows changes in the slot before the later reference
  // rises, so at slot 3 it can still lag dem's by one decision). The current
  // of a window is one value, or in a framed run one a drive period, which
  // changes at slot 0 inside the window.
  real window_matrix[2][8][2][2];
  real window_constant[2][8][2];
  real window_current[2][8][2];
  real window_early[2][8][2];
  real window_late[2][8][2];

  task automatic window_slots(input int code, input real x1_start, input real x2_start, input real current_early,
                              input real current_late, output real x1_end, output real x2_end);
    int slot;
    x1 = x1_start;
    x2 = x2_start;
    select_ref2 = code[2];
    for (int n = 3; n < 3 + Phases; n++) begin
      slot = n % Phases;
      loop_slot(reference_high((n < 6) ? code[1] : code[0], slot), slot, (n < Phases) ? current_early : current_late);
    end
    x1_end = x1;
    x2_end = x2;
  endtask

  task automatic window_maps();
    real base1, base2, end1, end2, sign;
    sign = drive_sign;
    for (int inverted = 0; inverted < 2; inverted++) begin
      drive_sign = inverted ? -1.0 : 1.0;
      for (int code = 0; code < 8; code++) begin
        window_slots(code, 0.0, 0.0, 0.0, 0.0, base1, base2);
        window_constant[inverted][code][0] = base1;
        window_constant[inverted][code][1] = base2;
        window_slots(code, 1.0, 0.0, 0.0, 0.0, end1, end2);
        window_matrix[inverted][code][0][0] = end1 - base1;
        window_matrix[inverted][code][1][0] = end2 - base2;
        window_slots(code, 0.0, 1.0, 0.0, 0.0, end1, end2);
        window_matrix[inverted][code][0][1] = end1 - base1;
        window_matrix[inverted][code][1][1] = end2 - base2;
        window_slots(code, 0.0, 0.0, 1.0, 1.0, end1, end2);
        window_current[inverted][code][0] = end1 - base1;
        window_current[inverted][code][1] = end2 - base2;
        window_slots(code, 0.0, 0.0, 1.0, 0.0, end1, end2);
        window_early[inverted][code][0] = end1 - base1;
        window_early[inverted][code][1] = end2 - base2;
        window_slots(code, 0.0, 0.0, 0.0, 1.0, end1, end2);
        window_late[inverted][code][0] = end1 - base1;
        window_late[inverted][code][1] = end2 - base2;
      end
    end
    drive_sign = sign;
  endtask

  task automatic window_step(input int inverted, input int code, input real current);
    real next1, next2;
    next1 = window_matrix[inverted][code][0][0] * x1 + window_matrix[inverted][code][0][1] * x2
            + window_constant[inverted][code][0] + window_current[inverted][code][0] * current;
    next2 = window_matrix[inverted][code][1][0] * x1 + window_matrix[inverted][code][1][1] * x2
            + window_constant[inverted][code][1] + window_current[inverted][code][1] * current;
    x1 = next1;
    x2 = next2;
    y = x2 + r_ff / r_2 * x1;
  endtask

  task automatic window_step_split(input int inverted, input int code, input real current_early,
                                   input real current_late);
    real next1, next2;
    next1 = window_matrix[inverted][code][0][0] * x1 + window_matrix[inverted][code][0][1] * x2
            + window_constant[inverted][code][0] + window_early[inverted][code][0] * current_early
            + window_late[inverted][code][0] * current_late;
    next2 = window_matrix[inverted][code][1][0] * x1 + window_matrix[inverted][code][1][1] * x2
            + window_constant[inverted][code][1] + window_early[inverted][code][1] * current_early
            + window_late[inverted][code][1] * current_late;
    x1 = next1;
    x2 = next2;
    y = x2 + r_ff / r_2 * x1;
  endtask

  task automatic run_fast(output real mu_long);
    int decision_index, code;
    bit older, old, bs;
    real current, mu_window;
    window_maps();
    loop_start();
    record_start();

    // slots 1 and 2 before the first decision, as in the slot loop
    current = (injected.size() > 0) ? injected[0] : 0.0;
    for (int slot = 1; slot <= 2; slot++) loop_slot(reference_high(0, slot), slot, current);
    bs = decision();
    decision_index = 1;
    record(bs, decision_index);
    older = 0;
    old = 0;
    while (decision_index < decisions + warmup) begin
      code = {older, old, bs};
      current = (decision_index < injected.size()) ? injected[decision_index] : 0.0;
      window_step(0, code, current);
      older = old;
      old = bs;
      bs = decision();
      decision_index++;
      record(bs, decision_index);
    end
    record_end(mu_long, mu_window);
  endtask

  // Framed conversions: two halves of half_length decision periods, each
  // after reset_periods periods of reset, the second with the drive and the
  // decision inverted when chop is set. Reset also holds the integrators from
  // slot 4 of a half's last decision period, the slot after its last capture.
  // The bridge is taken in its periodic steady state in every decision period,
  // so the inverted drive's own transient, which the reset periods let settle,
  // is not modelled.
  int conversions, conversions_done, ones_first, codes_handle;
  longint code_first, code_total;

  function automatic real period_current(input int period);
    return (period < injected.size()) ? injected[period] : 0.0;
  endfunction

  task automatic framed_start();
    loop_start();
    record_start();
    conversions_done = 0;
    code_total = 0;
    code_first = 0;
    ones_first = 0;
    codes_handle = open_output(codes_file);
  endtask

  // every decision of a framed run is counted, for the window and the bits file
  task automatic framed_record(input bit bs, input int index, input int conversion);
    if (bits_handle != 0) $fwrite(bits_handle, "%0d\n", bs);
    if (index >= window_first && index < window_first + window_length) begin
      count_window++;
      ones_window += bs;
    end
    if (conversion == 0) ones_first += bs;
  endtask

  task automatic framed_code(input int conversion);
    if (conversion == 0) code_first = code_sum;
    code_total += code_sum;
    conversions_done++;
    if (codes_handle != 0) $fwrite(codes_handle, "%0d\n", code_sum);
  endtask

  task automatic framed_end(output real mu_long, output real mu_window);
    if (bits_handle != 0) $fclose(bits_handle);
    if (codes_handle != 0) $fclose(codes_handle);
    mu_long = real'(code_total) / (real'(conversions_done) * half_length * (half_length + 1));
    mu_window = (count_window > 0) ? real'(ones_window) / count_window : 0.0;
  endtask

  task automatic run_framed(output real mu_long, output real mu_window, output real swing_peak);
    int period, decision_index, invert;
    bit selected, bs, dem;
    real current;
    framed_start();
    period = 0;
    decision_index = 0;
    swing_peak = 0.0;
    for (int conversion = 0; conversion < conversions; conversion++) begin
      code_clear();
      for (int half = 0; half < 2; half++) begin
        invert = chop * half;
        drive_sign = invert ? -1.0 : 1.0;
        period += reset_periods;
        loop_restart(half);
        selected = 0;
        bs = 0;
        for (int n = 0; n < half_length; n++) begin
          current = period_current(period);
          for (int phase = 0; phase < ((n == half_length - 1) ? 4 : Phases); phase++) begin
            if (phase == 6) selected = bs;
            dem = reference_high(selected, phase);
            loop_slot(dem, phase, current);
            if (x1 / 2.0 > swing_peak) swing_peak = x1 / 2.0;
            if (-x1 / 2.0 > swing_peak) swing_peak = -x1 / 2.0;
            if (phase == 2) begin
              bs = decision() ^ invert;
              decision_index++;
              framed_record(bs, decision_index, conversion);
              code_add(n, bs);
            end
          end
          period++;
        end
      end
      framed_code(conversion);
    end
    drive_sign = 1.0;
    framed_end(mu_long, mu_window);
  endtask

  task automatic run_framed_fast(output real mu_long);
    int period, decision_index, invert, code;
    bit older, old, bs;
    real mu_window;
    window_maps();
    framed_start();
    period = 0;
    decision_index = 0;
    for (int conversion = 0; conversion < conversions; conversion++) begin
      code_clear();
      for (int half = 0; half < 2; half++) begin
        invert = chop * half;
        drive_sign = invert ? -1.0 : 1.0;
        period += reset_periods;
        loop_restart(half);

        // slots 0 to 2 of the first decision period, with the selection cleared
        for (int slot = 0; slot <= 2; slot++) loop_slot(reference_high(0, slot), slot, period_current(period));
        bs = decision() ^ invert;
        decision_index++;
        framed_record(bs, decision_index, conversion);
        code_add(0, bs);
        older = 0;
        old = 0;
        for (int n = 1; n < half_length; n++) begin
          code = {older, old, bs};
          window_step_split(invert, code, period_current(period), period_current(period + 1));
          period++;
          older = old;
          old = bs;
          bs = decision() ^ invert;
          decision_index++;
          framed_record(bs, decision_index, conversion);
          code_add(n, bs);
        end

        // slot 3 of the last decision period, then reset
        select_ref2 = older;
        loop_slot(reference_high(old, 3), 3, period_current(period));
        period++;
      end
      framed_code(conversion);
    end
    drive_sign = 1.0;
    framed_end(mu_long, mu_window);
  endtask

  // the offset's share of a framed run's mean, chopped: the same conversions
  // again without the offset, and with chopping where the run had none
  task automatic framed_offset(input real mu_run, output real shift);
    real offset, mu_chopped, mu_plain;
    string bits, codes;
    int chop_run;
    shift = 0.0;
    if (offset_first == 0.0) return;
    offset = offset_first;
    bits = bits_file;
    codes = codes_file;
    chop_run = chop;
    bits_file = "";
    codes_file = "";
    chop = 1;
    if (chop_run) mu_chopped = mu_run;
    else run_framed_fast(mu_chopped);
    offset_first = 0.0;
    run_framed_fast(mu_plain);
    shift = mu_chopped - mu_plain;
    offset_first = offset;
    bits_file = bits;
    codes_file = codes;
    chop = chop_run;
  endtask

  // one equivalent current a decision in the free-running loop, from the
  // warm-up on, or a drive period in a framed run, reset periods included
  task automatic read_injected();
    int file, count, needed;
    real value;
    needed = (half_length > 0) ? 2 * conversions * (reset_periods + half_length) : decisions + warmup;
    file = $fopen(noise_file, "r");
    if (file == 0) begin
      $display("model_error = 1");
      $fatal(1, "pastel_model: no noise file %s", noise_file);
    end
    injected = new[needed];
    count = 0;
    while (count < needed && $fscanf(file, "%f", value) == 1) begin
      injected[count] = value;
      count++;
    end
    $fclose(file);
    if (count < needed) begin
      $display("model_error = 1");
      $fatal(1, "pastel_model: %0d values in %s, %0d needed", count, noise_file, needed);
    end
  endtask

  task automatic setup();
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("clock_period=%f", clock_period));
    void'($value$plusargs("r_series=%f", r_series));
    void'($value$plusargs("r_output=%f", r_output));
    void'($value$plusargs("alpha=%f", alpha));
    void'($value$plusargs("alpha_square=%f", alpha_square));
    void'($value$plusargs("temperature=%f", temperature));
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
    void'($value$plusargs("r_vcm=%f", r_vcm));
    void'($value$plusargs("gain_first=%f", gain_first));
    void'($value$plusargs("gain_second=%f", gain_second));
    void'($value$plusargs("offset_first=%f", offset_first));
    void'($value$plusargs("offset_comparator=%f", offset_comparator));
    void'($value$plusargs("probe_time=%f", probe_time));
    void'($value$plusargs("sections=%d", sections));
    void'($value$plusargs("steps=%d", steps));
    void'($value$plusargs("decisions=%d", decisions));
    void'($value$plusargs("warmup=%d", warmup));
    void'($value$plusargs("window_first=%d", window_first));
    void'($value$plusargs("sweep=%d", sweep));
    void'($value$plusargs("fast=%d", fast));
    void'($value$plusargs("noise_file=%s", noise_file));
    void'($value$plusargs("bits_file=%s", bits_file));
    void'($value$plusargs("codes_file=%s", codes_file));
    void'($value$plusargs("pair=%d", pair));
    void'($value$plusargs("half_length=%d", half_length));
    void'($value$plusargs("reset_periods=%d", reset_periods));
    void'($value$plusargs("chop=%d", chop));
    void'($value$plusargs("reset_fraction=%f", reset_fraction));
    void'($value$plusargs("residue_first0=%f", residue_first0));
    void'($value$plusargs("residue_first1=%f", residue_first1));
    void'($value$plusargs("residue_second0=%f", residue_second0));
    void'($value$plusargs("residue_second1=%f", residue_second1));
    if (!$value$plusargs("skew_drive_inverted=%f", skew_drive_inverted)) skew_drive_inverted = skew_drive;

    // a ladder needs two sections, the period a power of two of steps, and
    // capacitances are never negative
    if (sections < 2 || sections >= MaxSections || steps > MaxSteps || steps < 64 || (steps & (steps - 1)) != 0 ||
        c_section < 0.0 || c_end < 0.0 || c_node_x < 0.0 || c_node_out < 0.0 || c_series <= 0.0 ||
        c_parallel <= 0.0 || r_series <= 0.0 || r_output <= 0.0 || r_vcm <= 0.0 || gain_first < 0.0 ||
        gain_second < 0.0 || pair < 0 || pair > 3 || half_length < 0 || reset_periods < 0 || chop < 0 || chop > 1 ||
        reset_fraction < 0.0 || reset_fraction > 1.0 || (half_length > 0 && decisions < 2 * half_length)) begin
      $display("model_error = 1");
      $fatal(1, "pastel_model: parameters out of range");
    end
    conversions = (half_length > 0) ? decisions / (2 * half_length) : 0;
    if (noise_file != "") read_injected();

    period = Phases * clock_period;
    dt = period / steps;
    for (int n = 0; n < steps; n++) end_voltage[n] = 0.0;

    // the resistors away from the corner's own temperature, for slopes
    r_series_0 = r_series * (1.0 + alpha * delta_temperature + alpha_square * delta_temperature ** 2);
    r_output_0 = r_output * (1.0 + alpha * delta_temperature + alpha_square * delta_temperature ** 2);
    r_input_0 = r_input;
  endtask

  if (Standalone) begin : conversion
    initial begin
      real mu_long, mu_window, swing_peak, mu_cold, mu_warm, phase_cold, phase_warm, slope;
      real mu_previous, phase_previous, mu_here, phase_here, offset_chopped;
      longint first;
      int ones, done;
      string name, previous_name;
      setup();

      // slope and phase multiple about the corner's temperature
      bridge_signal(-1.0);
      mu_cold = balance(0);
      phase_cold = fundamental_phase();
      bridge_signal(1.0);
      mu_warm = balance(0);
      phase_warm = fundamental_phase();
      slope = (mu_warm - mu_cold) / 2.0;

      prepare();
      if (half_length > 0) begin
        if (fast > 0) run_framed_fast(mu_long);
        else run_framed(mu_long, mu_window, swing_peak);
        first = code_first;
        ones = ones_first;
        done = conversions_done;
        framed_offset(mu_long, offset_chopped);
      end else if (fast > 0) run_fast(mu_long);
      else run_loop(mu_long, mu_window, swing_peak);
      if (probe_time >= 0.0) $display("current_probe = %e", current_p[($rtoi(probe_time / dt + 0.5) - 1 + steps) % steps]);
      $display("charge_ref1 = %e", charge_ref1);
      $display("charge_ref2 = %e", charge_ref2);
      $display("current_peak = %e", current_peak);
      if (half_length > 0) $display("mu_model = %.8f", mu_long);
      else $display("mu_model = %.6f", mu_long);
      if (fast == 0) $display("mu_model_window = %.6f", mu_window);
      $display("mu_balance = %.6f", balance(0));
      if (fast == 0) $display("swing_model = %e", swing_peak);
      $display("slope_per_k = %e", slope);
      $display("alpha_multiple = %.5f", (alpha != 0.0) ? (phase_warm - phase_cold) / 2.0 / alpha : 0.0);
      $display("conductance_baseband = %e", -offset_total(0) / period);
      $display("offset_mu = %.6f", balance(1) - balance(0));
      $display("offset_k = %.4f", (slope != 0.0) ? (balance(1) - balance(0)) / slope : 0.0);
      if (half_length > 0) begin
        $display("conversions = %0d", done);
        $display("code_first = %0d", first);
        $display("mu_code_first = %.8f", real'(first) / (half_length * (half_length + 1.0)));
        $display("mu_plain_first = %.6f", real'(ones) / (2.0 * half_length));
        $display("offset_mu_chopped = %.3e", offset_chopped);
        $display("offset_k_chopped = %.3e", (slope != 0.0) ? offset_chopped / slope : 0.0);
        $display("offset_mu_chopped_balance = %.3e", balance_chopped(1) - balance_chopped(0));
      end

      // the whole range, each point's slope and multiple from its neighbours
      if (sweep > 0)
        for (int celsius = -20; celsius <= 85; celsius += 15) begin
          bridge_signal(celsius - temperature);
          mu_here = balance(0);
          phase_here = fundamental_phase();
          if (celsius < 0) name = $sformatf("m%0d", -celsius);
          else name = $sformatf("%0d", celsius);
          $display("mu_at_%s = %.6f", name, mu_here);

          // slope and multiple over each 15 K step, named by its lower end
          if (celsius > -20) begin
            $display("slope_at_%s = %e", previous_name, (mu_here - mu_previous) / 15.0);
            $display("multiple_at_%s = %.5f", previous_name,
                     (alpha != 0.0) ? (phase_here - phase_previous) / 15.0 / local_alpha(celsius - 7.5 - temperature)
                                    : 0.0);
          end
          mu_previous = mu_here;
          phase_previous = phase_here;
          previous_name = name;
        end
      $finish;
    end
  end

endmodule
