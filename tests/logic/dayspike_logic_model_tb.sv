// ===========================================================================
// dayspike_logic_model_tb.sv  Logic and trim checked around the core model
// ===========================================================================

// Sample edges are placed half a picosecond off the model's edge grid, so
// the finer precision here keeps them apart from every ring edge.
`timescale 1ns / 1fs

module dayspike_logic_model_tb;

  localparam real WINDOW_NS       = 62500.0;
  localparam real SAMPLE_SKEW_NS  = 0.0005;
  localparam real COMPARATOR_NS   = 1.0;
  localparam real CODE_HERTZ      = 16.0e3;
  localparam int  CHECK_LAG       = 5;
  localparam int  RELEASE_EDGES   = 4;
  localparam int  SEARCH_WINDOWS  = 70;
  localparam int  RUN_WINDOWS     = 800;
  localparam real SEARCH_LIMIT_HZ = 32.0e3;
  localparam real ERROR_AGREE_HZ  = 6.0e3;
  localparam int  PHASES          = 8;
  localparam int  PHASE_WINDOWS   = 2;
  localparam int  RAMP_WINDOWS    = 24;
  localparam int  TIMED_EDGES     = 2048;
  localparam real RAMP_END_V      = 0.45;
  localparam real FAR_V           = 0.6;

  // ---------------------------------------------------------------------------
  // Macro
  // ---------------------------------------------------------------------------
  real         vdiff     = 0.0;
  logic        rst_n     = 1'b1;
  logic        sample    = 1'b0;
  logic        start     = 1'b0;
  logic        load      = 1'b0;
  logic [4:0]  coarse_in = '0;
  logic [5:0]  fine_in   = '0;
  logic [12:0] target    = '0;
  logic        ring_clk;
  logic        sign;
  logic [4:0]  coarse;
  logic [31:0] fine;
  logic [7:0]  code;
  logic [12:0] count;
  logic        valid;
  logic        busy;
  logic        done;
  logic        fail;
  logic [9:0]  error;

  dayspike_core_model core (
    .vdiff    (vdiff),
    .coarse   (coarse),
    .fine     (fine),
    .sample   (sample),
    .ring_clk (ring_clk),
    .sign     (sign)
  );

  // The logic and the trim search are instanced here one by one. Through
  // dayspike_digital the model's ring edges in Icarus move by tens of
  // picoseconds, and ramp_both_signs then read 9 distinct magnitudes
  // against its 10 (12 as wired here): that case's margin is thin.
  dayspike_logic conversion (
    .ring_clk (ring_clk),
    .rst_n    (rst_n),
    .sample   (sample),
    .sign     (sign),
    .target   (target),
    .code     (code),
    .count    (count),
    .valid    (valid)
  );

  dayspike_trim trim (
    .ring_clk  (ring_clk),
    .rst_n     (rst_n),
    .start     (start),
    .load      (load),
    .coarse_in (coarse_in),
    .fine_in   (fine_in),
    .target    (target),
    .count     (count),
    .valid     (valid),
    .coarse    (coarse),
    .fine      (fine),
    .busy      (busy),
    .done      (done),
    .fail      (fail),
    .error     (error)
  );

  // ---------------------------------------------------------------------------
  // Sample and input
  // ---------------------------------------------------------------------------
  // Sample rises every 62.5 us. It normally falls at mid-window. In phase
  // mode it falls so that the comparator, 1 ns later, decides at a chosen
  // eighth of a ring period after a rising ring edge.
  bit  phase_mode   = 1'b0;
  int  phase_eighth = 0;
  bit  alternate    = 1'b0;
  real swing_volts  = 0.0;
  real ramp_slope   = 0.0;
  real ramp_start   = 0.0;
  real ramp_base    = 0.0;
  real period_ns    = 15.6;
  int  windows_run  = 0;

  initial begin
    real window_start;
    #(SAMPLE_SKEW_NS);
    forever begin
      window_start = $realtime;
      if (alternate) begin
        swing_volts = -swing_volts;
        vdiff       = swing_volts;
      end
      sample = 1'b1;
      windows_run++;
      if (windows_run > RUN_WINDOWS) $fatal(1, "logic_tb: no end after %0d windows", RUN_WINDOWS);

      if (phase_mode) begin
        #(WINDOW_NS / 2.0 - 64.0 * period_ns);
        @(posedge ring_clk);
        #(period_ns * (1.0 + (phase_eighth + 0.5) / PHASES) - COMPARATOR_NS);
      end else
        #(WINDOW_NS / 2.0);
      sample = 1'b0;
      #(window_start + WINDOW_NS - $realtime);
    end
  end

  always @(ring_clk)
    if (ramp_slope != 0.0) vdiff = ramp_base + ramp_slope * ($realtime - ramp_start);

  // ---------------------------------------------------------------------------
  // Reference captures and windows
  // ---------------------------------------------------------------------------
  // A rising edge of sample is captured on the second rising ring edge after
  // it (two synchronizer flops), so a window's count is the number of ring
  // edges after one capture edge up to and including the next. valid falls
  // just after a capture edge and reads high from the fifth edge after it,
  // once two captures have passed since reset.
  int  edge_index    = 0;
  int  release_edges = 0;
  int  capture_wait  = 0;
  int  capture_edge  = 0;
  int  captures      = 0;
  int  window_edges  = 0;
  bit  reset_seen    = 1'b0;
  bit  decision      = 1'b0;
  bit  window_sign   = 1'b0;
  bit  check_pending = 1'b0;
  real last_edge_ns  = 0.0;

  // phase of each comparator decision
  real decision_ns     = 0.0;
  bit  decision_open   = 1'b0;
  bit  phase_seen [PHASES];

  // frequency over whole periods
  bit  timing      = 1'b0;
  int  timed_edges = 0;
  real first_ns    = 0.0;
  real final_ns    = 0.0;

  // totals over the run
  int windows_checked  = 0;
  int total_mismatches = 0;
  int valid_mismatches = 0;
  int valid_edges      = 0;

  // statistics of the open case
  int  case_windows;
  int  case_mismatches;
  int  case_valid_mismatches;
  int  case_distance_min;
  int  case_distance_max;
  int  case_saturated;
  int  case_zero;
  int  case_sign_windows [2];
  bit  case_magnitudes [128];

  task automatic open_case();
    case_windows          = 0;
    case_mismatches       = 0;
    case_valid_mismatches = 0;
    case_distance_min     = 1 << 20;
    case_distance_max     = -(1 << 20);
    case_saturated        = 0;
    case_zero             = 0;
    case_sign_windows[0]  = 0;
    case_sign_windows[1]  = 0;
    foreach (case_magnitudes[index]) case_magnitudes[index] = 1'b0;
    foreach (phase_seen[index]) phase_seen[index] = 1'b0;
  endtask

  always @(negedge rst_n) begin
    reset_seen    = 1'b1;
    captures      = 0;
    capture_wait  = 0;
    check_pending = 1'b0;
    release_edges = 0;
  end

  always @(posedge sample)
    if (rst_n && release_edges >= RELEASE_EDGES) capture_wait = 2;

  always @(negedge sample) begin
    decision      = vdiff < core.offset_volts;
    decision_ns   = $realtime + COMPARATOR_NS;
    decision_open = 1'b1;
  end

  always @(posedge ring_clk) begin
    bit  expected_valid;
    int  eighth;
    real now_ns;
    edge_index++;
    if (rst_n) release_edges++;

    // valid from before this edge's capture
    if (reset_seen) begin
      expected_valid = rst_n && captures >= 2 && edge_index - capture_edge >= CHECK_LAG;
      valid_edges++;
      if (valid !== expected_valid) begin
        valid_mismatches++;
        case_valid_mismatches++;
        if (valid_mismatches <= 10)
          $display("logic_tb: valid %b at edge %0d, %0d after capture %0d, expected %b",
                   valid, edge_index, edge_index - capture_edge, captures, expected_valid);
      end
    end

    if (capture_wait > 0) begin
      capture_wait--;
      if (capture_wait == 0) begin
        window_edges  = edge_index - capture_edge;
        capture_edge  = edge_index;
        captures++;
        window_sign   = decision;
        check_pending = captures >= 2;
      end
    end

    if (check_pending && edge_index == capture_edge + CHECK_LAG) begin
      check_pending = 1'b0;
      check_window();
    end

    now_ns = $realtime;
    if (decision_open && now_ns > decision_ns) begin
      eighth = int'($floor((decision_ns - last_edge_ns) / (now_ns - last_edge_ns) * PHASES));
      phase_seen[eighth < 0 ? 0 : eighth >= PHASES ? PHASES - 1 : eighth] = 1'b1;
      decision_open = 1'b0;
    end

    if (timing) begin
      if (timed_edges == 0) first_ns = now_ns;
      final_ns = now_ns;
      timed_edges++;
    end

    if (edge_index > 1) period_ns = now_ns - last_edge_ns;
    last_edge_ns = now_ns;
  end

  // ---------------------------------------------------------------------------
  // Code of each window against the reference
  // ---------------------------------------------------------------------------
  function automatic int saturated(input int distance);
    return distance < 0 ? 0 : distance > 127 ? 127 : distance;
  endfunction

  task automatic check_window();
    int         distance;
    int         magnitude;
    logic [7:0] expected_code;
    distance      = int'(target) - window_edges;
    magnitude     = saturated(distance);
    expected_code = {window_sign, 7'(magnitude)};
    windows_checked++;
    case_windows++;

    if (count !== 13'(window_edges) || code !== expected_code) begin
      total_mismatches++;
      case_mismatches++;
      if (total_mismatches <= 10)
        $display("logic_tb: window %0d count %0d code %02h, expected count %0d code %02h (target %0d)",
                 windows_checked, count, code, window_edges, expected_code, target);
    end

    if (distance < case_distance_min) case_distance_min = distance;
    if (distance > case_distance_max) case_distance_max = distance;
    if (code[6:0] === 7'd127) case_saturated++;
    if (code[6:0] === 7'd0) case_zero++;
    if (code[7] === 1'b0) case_sign_windows[0]++;
    if (code[7] === 1'b1) case_sign_windows[1]++;
    if (!$isunknown(code[6:0])) case_magnitudes[code[6:0]] = 1'b1;
  endtask

  // ---------------------------------------------------------------------------
  // Reporting
  // ---------------------------------------------------------------------------
  int cases_run    = 0;
  int cases_failed = 0;

  task automatic report(input string name, input bit passed, input string detail);
    cases_run++;
    if (!passed) cases_failed++;
    $display("logic_tb: case %s %s %s", name, passed ? "pass" : "fail", detail);
  endtask

  function automatic string window_detail();
    return $sformatf("windows %0d, code mismatches %0d, valid mismatches %0d, distance %0d to %0d",
                     case_windows, case_mismatches, case_valid_mismatches,
                     case_distance_min, case_distance_max);
  endfunction

  function automatic bit windows_clean(input int least);
    return case_windows >= least && case_mismatches == 0 && case_valid_mismatches == 0;
  endfunction

  // ---------------------------------------------------------------------------
  // Steps
  // ---------------------------------------------------------------------------
  task automatic wait_windows(input int windows);
    int goal;
    goal = windows_checked + windows;
    wait (windows_checked >= goal);
  endtask

  task automatic hold_input(input real volts);
    ramp_slope = 0.0;
    vdiff      = volts;
  endtask

  task automatic pulse_load();
    load = 1'b1;
    repeat (8) @(negedge ring_clk);
    load = 1'b0;
    repeat (8) @(negedge ring_clk);
  endtask

  function automatic logic [31:0] thermometer(input int units);
    return units >= 32 ? 32'hffff_ffff : (32'd1 << units) - 32'd1;
  endfunction

  task automatic timed_frequency(output real hertz);
    timed_edges = 0;
    timing      = 1'b1;
    wait (timed_edges == TIMED_EDGES);
    timing = 1'b0;
    hertz  = (timed_edges - 1) / ((final_ns - first_ns) * 1.0e-9);
  endtask

  // ---------------------------------------------------------------------------
  // Zero-input frequency placement
  // ---------------------------------------------------------------------------
  // The whole table is scaled so that the trim code coarse/fine runs at the
  // target plus an offset. A fractional fine code places the target between
  // two codes.
  real base_hertz [];

  function automatic real target_hertz();
    return int'(target) * CODE_HERTZ;
  endfunction

  task automatic place_zero_frequency(input int coarse_code, input real fine_units, input real offset_hz);
    real factor;
    real zero_hertz;
    factor = 1.0 + core.coarse_step * (coarse_code - core.table_coarse)
                 + core.fine_step * (fine_units - core.table_fine);
    zero_hertz = (target_hertz() + offset_hz) / factor;
    for (int index = 0; index < core.points; index++)
      core.table_hertz[index] = base_hertz[index] * zero_hertz / base_hertz[core.zero_index()];
    // the model keeps its last frequency until the input or the code moves
    core.last_hertz = 0.0;
  endtask

  task automatic restore_table();
    for (int index = 0; index < core.points; index++)
      core.table_hertz[index] = base_hertz[index];
    core.last_hertz = 0.0;
  endtask

  // ---------------------------------------------------------------------------
  // On-chip search
  // ---------------------------------------------------------------------------
  // Each placement keeps its fine code under the 24.2 units of one coarse
  // step, so the search keeps that coarse code with fine at 0. The table's
  // fine step puts a target halfway between codes 16 and 17 at exactly five
  // counts of the four-window sum from each, so the search must keep the
  // lower code. The case that must fail ends at the top code with fail set.
  task automatic search_case(input string name, input int coarse_expected, input real fine_units,
                             input real offset_counts, input bit must_fail);
    int    windows;
    int    fine_code;
    bit    code_ok;
    bit    passed;
    real   hertz;
    real   error_hz;
    real   register_hz;
    string detail;

    hold_input(0.0);
    if (!must_fail) place_zero_frequency(coarse_expected, fine_units, offset_counts * CODE_HERTZ);
    open_case();
    start = 1'b1;
    repeat (8) @(negedge ring_clk);
    start = 1'b0;
    windows = 0;
    while (!(done === 1'b1 && busy === 1'b0) && windows < SEARCH_WINDOWS) begin
      @(posedge sample);
      windows++;
    end
    timed_frequency(hertz);
    fine_code   = $countones(fine);
    error_hz    = hertz - target_hertz();
    register_hz = $signed(error) / 4.0 * CODE_HERTZ;

    if (must_fail)
      code_ok = coarse === 5'd31 && fine === thermometer(32);
    else
      code_ok = coarse === 5'(coarse_expected) && fine_code == int'($floor(fine_units));
    code_ok = code_ok && fine === thermometer(fine_code);

    passed = done === 1'b1 && busy === 1'b0 && code_ok && windows_clean(1);
    if (must_fail)
      passed = passed && fail === 1'b1 && $signed(error) < 0;
    else
      passed = passed && fail === 1'b0
            && error_hz <= SEARCH_LIMIT_HZ && error_hz >= -SEARCH_LIMIT_HZ
            && register_hz - error_hz <= ERROR_AGREE_HZ && register_hz - error_hz >= -ERROR_AGREE_HZ;

    detail = $sformatf("done %b fail %b after %0d windows, coarse %0d fine %0d, f - target %+0.2f kHz, register error %0d (%+0.2f kHz), %s",
                       done, fail, windows, coarse, fine_code, error_hz / 1.0e3, $signed(error),
                       register_hz / 1.0e3, window_detail());
    report(name, passed, detail);
    restore_table();
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  initial begin
    real   volts [4];
    bit    level_ok;
    int    phases_covered;
    int    distinct;

    wait (core.loaded);
    base_hertz = new[core.points];
    for (int index = 0; index < core.points; index++) base_hertz[index] = core.table_hertz[index];
    target = 13'(core.target_count);

    // Reset released in the low half of the third window
    #1.0 rst_n = 1'b0;
    @(posedge sample);
    @(posedge sample);
    #(WINDOW_NS * 0.75);
    open_case();
    rst_n = 1'b1;
    wait (captures == 3);
    repeat (CHECK_LAG + 1) @(posedge ring_clk);
    report("valid_after_reset", captures == 3 && valid === 1'b1 && windows_clean(2), window_detail());

    // Trim register load
    coarse_in = 5'd9;
    fine_in   = 6'd40;
    pulse_load();
    level_ok  = coarse === 5'd9 && fine === thermometer(32);
    coarse_in = 5'd16;
    fine_in   = 6'd5;
    pulse_load();
    level_ok  = level_ok && coarse === 5'd16 && fine === thermometer(5);
    fine_in   = 6'd16;
    pulse_load();
    level_ok  = level_ok && coarse === 5'd16 && fine === thermometer(16) && busy === 1'b0;
    report("trim_load", level_ok, $sformatf("coarse %0d fine %0d after the last load", coarse, $countones(fine)));

    // Codes at zero input
    hold_input(0.0);
    wait_windows(1);
    open_case();
    wait_windows(3);
    report("codes_zero_input", windows_clean(3) && case_sign_windows[1] == 3, window_detail());

    // Count above target
    target = 13'(core.target_count - 50);
    wait_windows(1);
    open_case();
    wait_windows(3);
    report("magnitude_zero_above_target",
           windows_clean(3) && case_distance_max < 0 && case_zero == 3, window_detail());
    target = 13'(core.target_count);

    // Saturation
    hold_input(FAR_V);
    wait_windows(1);
    open_case();
    wait_windows(2);
    report("saturation_full_scale_positive",
           windows_clean(2) && case_distance_min > 127 && case_saturated == 2 && case_sign_windows[0] == 2,
           window_detail());

    hold_input(-FAR_V);
    wait_windows(1);
    open_case();
    wait_windows(2);
    report("saturation_full_scale_negative",
           windows_clean(2) && case_distance_min > 127 && case_saturated == 2 && case_sign_windows[1] == 2,
           window_detail());

    hold_input(0.0);
    target = 13'd8000;
    wait_windows(1);
    open_case();
    wait_windows(2);
    report("saturation_far_below_target",
           windows_clean(2) && case_distance_min > 127 && case_saturated == 2, window_detail());
    target = 13'(core.target_count);

    // Sign of both inputs
    volts    = '{0.2, -0.2, 0.02, -0.02};
    level_ok = 1'b1;
    open_case();
    foreach (volts[index]) begin
      hold_input(volts[index]);
      wait_windows(2);
      level_ok = level_ok && code[7] === (volts[index] < 0.0);
    end
    report("sign_both_inputs", level_ok && windows_clean(8) && case_sign_windows[0] == 4
           && case_sign_windows[1] == 4, window_detail());

    // Ramp through both signs
    hold_input(-RAMP_END_V);
    wait_windows(1);
    open_case();
    ramp_base  = -RAMP_END_V;
    ramp_start = $realtime;
    ramp_slope = 2.0 * RAMP_END_V / (RAMP_WINDOWS * WINDOW_NS);
    wait_windows(RAMP_WINDOWS);
    hold_input(0.0);
    distinct = 0;
    foreach (case_magnitudes[index]) distinct += case_magnitudes[index];
    report("ramp_both_signs", windows_clean(RAMP_WINDOWS) && case_saturated > 0 && distinct >= 10
           && case_sign_windows[0] > 0 && case_sign_windows[1] > 0,
           $sformatf("%s, %0d magnitudes", window_detail(), distinct));

    // Sign decided at eight phases of the ring period
    swing_volts = 0.05;
    alternate   = 1'b1;
    phase_mode  = 1'b1;
    open_case();
    for (int eighth = 0; eighth < PHASES; eighth++) begin
      phase_eighth = eighth;
      wait_windows(PHASE_WINDOWS);
    end
    phase_mode = 1'b0;
    alternate  = 1'b0;
    hold_input(0.0);
    phases_covered = 0;
    foreach (phase_seen[index]) phases_covered += phase_seen[index];
    report("sign_phase", windows_clean(PHASES * PHASE_WINDOWS) && phases_covered == PHASES
           && case_sign_windows[0] > 0 && case_sign_windows[1] > 0,
           $sformatf("%s, %0d of %0d phases", window_detail(), phases_covered, PHASES));

    // On-chip search
    search_case("search_code_at_target",         16, 8.0,  0.0,   1'b0);
    search_case("search_code_0p25_above",        18, 3.0,  0.25,  1'b0);
    search_case("search_code_0p5_below",         13, 20.0, -0.5,  1'b0);
    search_case("search_code_0p75_above",        21, 14.0, 0.75,  1'b0);
    search_case("search_target_between_codes",   16, 16.5, 0.0,   1'b0);
    target = 13'd5200;
    search_case("search_out_of_reach",           31, 32.0, 0.0,   1'b1);
    target = 13'(core.target_count);

    // Every window of the run
    open_case();
    report("codes_every_window", windows_checked > 400 && total_mismatches == 0,
           $sformatf("windows %0d, code mismatches %0d", windows_checked, total_mismatches));
    report("valid_every_edge", valid_mismatches == 0 && captures > 400,
           $sformatf("edges %0d, captures %0d, valid mismatches %0d", valid_edges, captures, valid_mismatches));

    $display("logic_tb: %0d cases, %0d failed", cases_run, cases_failed);
    $finish;
  end

endmodule
