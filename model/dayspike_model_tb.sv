// ===========================================================================
// dayspike_model_tb.sv  Model of the macro, trimmed on chip and ramped
// ===========================================================================

`timescale 1ns / 1ps

module dayspike_model_tb;

  localparam real WINDOW_NS       = 62500.0;
  localparam real RAMP_STEP_V     = 0.19e-3;
  localparam real RAMP_END_V      = 0.45;
  localparam real SHORT_RAMP_V    = 0.04;
  localparam real EXCURSION_V     = 0.4;
  localparam int  SEARCH_WINDOWS  = 100;
  localparam int  SETTLE_WINDOWS  = 2;
  localparam int  TIMED_WINDOWS   = 16;
  localparam int  AVERAGE_SAMPLES = 16;
  localparam real CODE_HERTZ      = 16.0e3;
  localparam real FIT_LIMIT_V     = 0.1;

  // ---------------------------------------------------------------------------
  // Macro
  // ---------------------------------------------------------------------------
  real         vdiff     = 0.0;
  logic        rst_n     = 1'b0;
  logic        sample    = 1'b0;
  logic        start     = 1'b0;
  logic        load      = 1'b0;  // the bench trims by search and never loads a code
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

  // The logic and the trim search as the macro wires them
  dayspike_digital digital (.*);

  always #(WINDOW_NS / 2.0) sample = ~sample;

  // ---------------------------------------------------------------------------
  // Input ramp
  // ---------------------------------------------------------------------------
  // The input follows the ramp in steps of 100 ns, a few microvolts, taken
  // at ring edges where the model reads it. Between steps the model keeps
  // its last frequency, which saves most of an Icarus run.
  localparam real RAMP_UPDATE_NS = 100.0;

  real ramp_slope  = 0.0;
  real ramp_start  = 0.0;
  real ramp_base   = 0.0;
  real ramp_update = 0.0;

  always @(ring_clk)
    if (ramp_slope != 0.0 && $realtime - ramp_update >= RAMP_UPDATE_NS) begin
      ramp_update = $realtime;
      vdiff       = ramp_base + ramp_slope * ($realtime - ramp_start);
    end

  task automatic hold_input(input real volts);
    ramp_slope = 0.0;
    vdiff      = volts;
  endtask

  task automatic start_ramp(input real direction);
    ramp_base   = 0.0;
    ramp_start  = $realtime;
    ramp_update = $realtime;
    ramp_slope  = direction * RAMP_STEP_V / WINDOW_NS;
    vdiff       = 0.0;
  endtask

  // ---------------------------------------------------------------------------
  // Figures
  // ---------------------------------------------------------------------------
  function automatic void figure(input string name, input real value);
    $display("%s = %0.6g", name, value);
  endfunction

  task automatic wait_windows(input int windows);
    repeat (windows) @(negedge sample);
  endtask

  // ---------------------------------------------------------------------------
  // On-chip trim at zero input
  // ---------------------------------------------------------------------------
  task automatic trim_at_zero();
    int windows;
    hold_input(0.0);
    @(posedge sample);
    start = 1'b1;
    wait_windows(1);
    start = 1'b0;
    windows = 0;
    while (!done && windows < SEARCH_WINDOWS) begin
      wait_windows(1);
      windows++;
    end
    if (!done) $fatal(1, "model: the trim search did not end within %0d windows", SEARCH_WINDOWS);
    figure("trim_coarse", coarse);
    figure("trim_fine", $countones(fine));
    figure("trim_error_counts", $signed(error) / 4.0);
    figure("trim_failed", fail);
  endtask

  // ---------------------------------------------------------------------------
  // Ring frequency over whole periods
  // ---------------------------------------------------------------------------
  real first_edge;
  real last_edge;
  int  edges;
  bit  timing = 1'b0;

  always @(posedge ring_clk)
    if (timing) begin
      if (edges == 0) first_edge = $realtime;
      last_edge = $realtime;
      edges++;
    end

  task automatic timed_frequency(output real hertz);
    edges  = 0;
    timing = 1'b1;
    wait_windows(TIMED_WINDOWS);
    timing = 1'b0;
    if (edges < 2) $fatal(1, "model: the ring made %0d edges in %0d windows", edges, TIMED_WINDOWS);
    hertz = (edges - 1) / ((last_edge - first_edge) * 1.0e-9);
  endtask

  // ---------------------------------------------------------------------------
  // Slow ramps
  // ---------------------------------------------------------------------------
  // Both signs of each magnitude are kept apart, so a missing code is one
  // signed code from -127 to +127, zero left out, that no sample gave.
  bit  seen [2][128];
  int  monotonic_errors = 0;
  real width_volts [2];
  int  dump_file = 0;

  task automatic run_ramp(input real direction, input real end_volts, input int polarity);
    int  samples;
    int  largest;
    int  magnitude;
    int  history [AVERAGE_SAMPLES];
    real volts   [AVERAGE_SAMPLES];
    real total;

    samples = int'(end_volts / RAMP_STEP_V);
    hold_input(0.0);
    wait_windows(SETTLE_WINDOWS);
    start_ramp(direction);
    largest = 0;
    width_volts[polarity] = -1.0;

    for (int index = 0; index < samples; index++) begin
      @(negedge sample);
      if (valid !== 1'b1) $fatal(1, "model: valid low during the ramp");
      magnitude = int'(code[6:0]);
      seen[code[7]][magnitude] = 1'b1;
      if (dump_file != 0) $fdisplay(dump_file, "%0.6e %0d %0d %0d", vdiff, code[7], magnitude, count);
      if (magnitude < largest - 1) monotonic_errors++;
      if (magnitude > largest) largest = magnitude;

      // zero-code width where the magnitude averaged over a few samples
      // first reaches one code
      history[index % AVERAGE_SAMPLES] = magnitude;
      volts[index % AVERAGE_SAMPLES]   = vdiff;
      if (index >= AVERAGE_SAMPLES - 1 && width_volts[polarity] < 0.0) begin
        total = 0.0;
        foreach (history[slot]) total += history[slot];
        if (total >= AVERAGE_SAMPLES) begin
          width_volts[polarity] = 0.0;
          foreach (volts[slot]) width_volts[polarity] += volts[slot] < 0.0 ? -volts[slot] : volts[slot];
          width_volts[polarity] /= AVERAGE_SAMPLES;
        end
      end
    end
    hold_input(0.0);
  endtask

  // Least-squares f = f0 - a Vdiff^2 over the table points within 100 mV,
  // at the trimmed code, as the transistor curve is read
  function automatic real curve_zero_code_width();
    real x;
    real y;
    real count_points = 0.0;
    real sum_x = 0.0;
    real sum_y = 0.0;
    real sum_xx = 0.0;
    real sum_xy = 0.0;
    real slope;
    real factor;
    factor = core.trim_factor(coarse, fine);
    for (int index = 0; index < core.points; index++)
      if (core.table_volts[index] <= FIT_LIMIT_V && core.table_volts[index] >= -FIT_LIMIT_V) begin
        x = core.table_volts[index] * core.table_volts[index];
        y = core.table_hertz[index] * factor;
        count_points += 1.0;
        sum_x  += x;
        sum_y  += y;
        sum_xx += x * x;
        sum_xy += x * y;
      end
    slope = (count_points * sum_xy - sum_x * sum_y) / (count_points * sum_xx - sum_x * sum_x);
    if (slope >= 0.0) $fatal(1, "model: the table does not fall with |Vdiff| near zero");
    return $sqrt(CODE_HERTZ / -slope);
  endfunction

  function automatic int missing_codes();
    int missing = 0;
    for (int polarity = 0; polarity < 2; polarity++)
      for (int magnitude = 1; magnitude < 128; magnitude++)
        if (!seen[polarity][magnitude]) missing++;
    return missing;
  endfunction

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  string mode;
  string dump_path;
  real   f0;
  real   f_excursion;

  initial begin
    if (!$value$plusargs("mode=%s", mode)) mode = "ramp";
    // +dump=FILE writes Vdiff, sign, magnitude and count of every ramp sample
    if ($value$plusargs("dump=%s", dump_path)) begin
      dump_file = $fopen(dump_path, "w");
      if (dump_file == 0) $fatal(1, "model: cannot write %s", dump_path);
      $fdisplay(dump_file, "# vdiff_v sign magnitude count");
    end
    wait (core.loaded);
    target = 13'(core.target_count);

    repeat (3) @(posedge sample);
    rst_n = 1'b1;
    wait_windows(3);
    trim_at_zero();

    if (mode == "ramp" || mode == "short") begin
      run_ramp(1.0, mode == "ramp" ? RAMP_END_V : SHORT_RAMP_V, 0);
      run_ramp(-1.0, mode == "ramp" ? RAMP_END_V : SHORT_RAMP_V, 1);
      if (mode == "ramp") figure("missing_codes", missing_codes());
      figure("monotonic_errors", monotonic_errors);
      // A ramp whose average magnitude never reached one code has no width.
      if (width_volts[0] >= 0.0) figure("zero_code_width_pos_mv", width_volts[0] * 1.0e3);
      else $display("zero_code_width_pos_mv not reached");
      if (width_volts[1] >= 0.0) figure("zero_code_width_neg_mv", width_volts[1] * 1.0e3);
      else $display("zero_code_width_neg_mv not reached");
      if (width_volts[0] >= 0.0 && width_volts[1] >= 0.0)
        figure("zero_code_width_mv", (width_volts[0] + width_volts[1]) / 2.0 * 1.0e3);
      figure("curve_zero_code_width_mv", curve_zero_code_width() * 1.0e3);
    end else if (mode == "excursion") begin
      hold_input(0.0);
      wait_windows(SETTLE_WINDOWS);
      timed_frequency(f0);
      hold_input(EXCURSION_V);
      wait_windows(SETTLE_WINDOWS);
      timed_frequency(f_excursion);
      figure("f0_mhz", f0 / 1.0e6);
      figure("f400_mhz", f_excursion / 1.0e6);
      figure("excursion_mhz", (f0 - f_excursion) / 1.0e6);
    end else
      $fatal(1, "model: unknown mode %s", mode);
    if (dump_file != 0) $fclose(dump_file);
    $finish;
  end

endmodule
