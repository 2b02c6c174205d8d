// ===========================================================================
// dayspike_core_model.sv  Real-number model of the analog core
// ===========================================================================

`timescale 1ns / 1ps

module dayspike_core_model #(
  parameter int MAX_POINTS = 64
) (
  input  real         vdiff,
  input  logic [4:0]  coarse,
  input  logic [31:0] fine,
  input  logic        sample,
  output logic        ring_clk,
  output logic        sign
);

  // ---------------------------------------------------------------------------
  // Parameters from the block simulations
  // ---------------------------------------------------------------------------
  real table_volts [MAX_POINTS];
  real table_hertz [MAX_POINTS];
  int  points;
  int  table_coarse;
  int  table_fine;
  real coarse_step;
  real fine_step;
  real offset_volts;
  int  target_count;
  bit  loaded = 1'b0;

  string required_keys [7] = '{"corner", "table_coarse", "table_fine", "coarse_step",
                               "fine_step", "offset_v", "target_count"};

  function automatic int index_of(input string key);
    foreach (required_keys[index])
      if (required_keys[index] == key) return index;
    return -1;
  endfunction

  function automatic int zero_index();
    for (int index = 0; index < points; index++)
      if (table_volts[index] == 0.0) return index;
    return -1;
  endfunction

  // Every key must appear once, and the table must hold zero and reach
  // 0.45 V of both signs, because the ramps run that far.
  function automatic void fail(input string message);
    $display("model: %s", message);
    $fatal(1, "model: parameter file rejected");
  endfunction

  task automatic read_parameters(input string path);
    int    file;
    int    line_number;
    int    fields;
    string line;
    string key;
    real   first;
    real   second;
    int    key_index;
    bit    seen [7];

    file = $fopen(path, "r");
    if (file == 0) fail({"cannot open ", path});
    points      = 0;
    line_number = 0;

    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      line_number++;
      key    = "";
      // Icarus and Verilator count fields differently when a line ends
      // early, so each kind of line is scanned for exactly its own fields.
      fields = $sscanf(line, "%s", key);
      if (fields != 1 || key.len() == 0 || key.substr(0, 0) == "#") continue;
      if (key == "point") fields = $sscanf(line, "%s %f %f", key, first, second);
      else if (key != "corner") fields = $sscanf(line, "%s %f", key, first);

      key_index = index_of(key);
      if (key_index < 0 && key != "point")
        fail($sformatf("line %0d: unknown key %s", line_number, key));
      if (key_index >= 0 && seen[key_index])
        fail($sformatf("line %0d: %s given twice", line_number, key));
      if (key_index >= 0) seen[key_index] = 1'b1;
      if (key == "corner") continue;

      if (key == "point") begin
        if (fields != 3) fail($sformatf("line %0d: a point needs Vdiff and frequency", line_number));
        if (points == MAX_POINTS) fail("too many table points");
        if (second <= 0.0) fail($sformatf("line %0d: frequency must be positive", line_number));
        if (points > 0 && first <= table_volts[points - 1])
          fail($sformatf("line %0d: points must rise in Vdiff", line_number));
        table_volts[points] = first;
        table_hertz[points] = second;
        points++;
        continue;
      end

      if (fields != 2) fail($sformatf("line %0d: %s needs one value", line_number, key));
      if      (key == "table_coarse") table_coarse = int'(first);
      else if (key == "table_fine")   table_fine   = int'(first);
      else if (key == "coarse_step")  coarse_step  = first;
      else if (key == "fine_step")    fine_step    = first;
      else if (key == "offset_v")     offset_volts = first;
      else if (key == "target_count") target_count = int'(first);
    end
    $fclose(file);

    foreach (required_keys[index])
      if (!seen[index]) fail({"missing ", required_keys[index]});
    if (coarse_step <= 0.0 || fine_step <= 0.0) fail("trim steps must be positive");
    if (points < 5) fail("fewer than five table points");
    if (table_volts[0] > -0.45 || table_volts[points - 1] < 0.45)
      fail("the table must reach 0.45 V of both signs");
    if (zero_index() < 0) fail("the table has no point at zero");
  endtask


  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) path = "model_params.txt";
    read_parameters(path);
    loaded = 1'b1;
  end

  // ---------------------------------------------------------------------------
  // Law and trim
  // ---------------------------------------------------------------------------
  // The law is even, so each polarity is interpolated linearly in Vdiff^2
  // from zero outwards, and held flat past its last point.
  function automatic real law(input real volts);
    int  middle;
    int  inner;
    int  outer;
    real fraction;
    middle = zero_index();
    for (int step = 1; ; step++) begin
      inner = volts >= 0.0 ? middle + step - 1 : middle - step + 1;
      outer = volts >= 0.0 ? middle + step     : middle - step;
      if (outer < 0 || outer >= points) return table_hertz[inner];
      if (volts * volts <= table_volts[outer] * table_volts[outer]) begin
        fraction = (volts * volts - table_volts[inner] * table_volts[inner])
                 / (table_volts[outer] * table_volts[outer] - table_volts[inner] * table_volts[inner]);
        return table_hertz[inner] + fraction * (table_hertz[outer] - table_hertz[inner]);
      end
    end
  endfunction

  function automatic real trim_factor(input logic [4:0] coarse_code, input logic [31:0] fine_units);
    int coarse_units;
    int fine_count;
    coarse_units = {27'd0, coarse_code};
    fine_count   = $countones(fine_units);
    return 1.0 + coarse_step * (coarse_units - table_coarse)
               + fine_step * (fine_count - table_fine);
  endfunction

  function automatic real frequency();
    return law(vdiff) * trim_factor(coarse, fine);
  endfunction

  // ---------------------------------------------------------------------------
  // Ring
  // ---------------------------------------------------------------------------
  // The phase advances by half a cycle at the frequency of each instant. The
  // edge times accumulate as reals, so the rounding of each delay to the
  // time precision never adds up over a window.
  real next_edge = 0.0;

  initial ring_clk = 1'b0;

  always begin
    wait (loaded);
    next_edge = next_edge + 0.5e9 / frequency();
    #(next_edge - $realtime);
    ring_clk = ~ring_clk;
  end

  // ---------------------------------------------------------------------------
  // Sign comparator
  // ---------------------------------------------------------------------------
  // It decides when sample falls, in the middle of the window, and holds
  // until the next decision. sign = 1 for Vdiff below the threshold.
  initial sign = 1'b0;

  always @(negedge sample)
    sign <= #1 (vdiff < offset_volts);

endmodule
