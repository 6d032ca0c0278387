// ASATRIM analog core, real-number model

module asatrim_model (
    input  real         vinp,
    input  real         vinn,
    input  logic        clk,
    input  logic        sample,
    input  logic        cal,
    input  logic [8:0]  up,
    input  logic [8:0]  dn,
    input  logic [11:0] trim,
    output logic        comp
);

  timeunit 1ns;
  timeprecision 1fs;

  localparam real BOLTZMANN = 1.380649e-23;
  localparam integer PLATES = 10;   // plate k weighs 2**k units, plate 9 is the dummy
  localparam integer TABLE_POINTS = 16;

  // References
  real vcm;
  real vrefp;
  real vrefn;

  // Plate and parasitic capacitance of each side, farads
  real cap_p [PLATES];
  real cap_n [PLATES];
  real parasitic_p;
  real parasitic_n;

  // Sampling
  real tau_track_s;
  real temperature_c;
  integer table_points = 0;
  real table_input [TABLE_POINTS];
  real table_error [TABLE_POINTS];

  // Comparator
  real threshold_zero_v;
  real step_polarity_v;
  real step_v [2][11];
  real noise_rms_v;
  integer seed = 1;

  // Parameters given so far, and whether the set is complete
  localparam integer SCALARS = 10;
  string scalar_name [SCALARS] = '{"vcm", "vrefp", "vrefn", "parasitic_p", "parasitic_n", "tau_track_s",
                                   "temperature_c", "threshold_zero_v", "step_polarity_v", "noise_rms_v"};
  bit scalar_given [SCALARS];
  bit cap_given [2][PLATES];
  bit step_given [2][11];
  bit input_given [TABLE_POINTS];
  bit error_given [TABLE_POINTS];
  bit complete = 1'b0;

  // Derived
  real total_p, total_n;
  real lsb_v;
  real alpha;

  // Top-plate state
  real hold_p, hold_n;
  real track_p, track_n;
  real last_inp, last_inn;
  realtime last_time;
  real shift_up [9];
  real shift_down [9];
  real shift_now;
  real threshold_now;

  // Derive the attenuation and the converter's LSB
  task automatic derive();
    real array_p, array_n;
    array_p = 0.0;
    array_n = 0.0;
    for (int i = 0; i < PLATES; i++) begin
      array_p += cap_p[i];
      array_n += cap_n[i];
    end
    total_p = array_p + parasitic_p;
    total_n = array_n + parasitic_n;
    alpha   = (array_p / total_p + array_n / total_n) / 2;
    lsb_v   = 2.0 * (vrefp - vrefn) * alpha / 1024;

    // Shift of the top-plate difference by charge conservation, up moving the p plate
    // to vrefp and the n plate to vrefn, dn the other way
    for (int i = 0; i < 9; i++) begin
      shift_up[i]   = cap_p[i] / total_p * (vrefp - vcm) - cap_n[i] / total_n * (vrefn - vcm);
      shift_down[i] = cap_p[i] / total_p * (vrefn - vcm) - cap_n[i] / total_n * (vrefp - vcm);
    end
  endtask

  // Read "name value" lines, # for comments
  //
  // A file may hold any part of the parameters, and a later file overrides an earlier
  // one. check_parameters must follow the last file.
  task automatic load_parameters(input string path);
    integer handle, count, line_number;
    reg [8*256:1] line;
    reg [8*64:1]  word;
    string name;
    real value;
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "asatrim_model: cannot open the parameter file %0s", path);
    line_number = 0;
    while ($fgets(line, handle) != 0) begin
      line_number++;
      word = 0;
      count = $sscanf(line, "%s %f", word, value);
      name = $sformatf("%0s", word);
      if (count <= 0 || name.len() == 0 || name.substr(0, 0) == "#")
        continue;
      if (count != 2)
        $fatal(1, "asatrim_model: %0s line %0d is not 'name value'", path, line_number);
      set_parameter(name, value, path, line_number);
    end
    $fclose(handle);
    complete = 1'b0;
  endtask

  // Stop on any parameter that no file gave, then derive and start from vcm
  task automatic check_parameters();
    string missing;
    missing = "";
    for (int i = 0; i < SCALARS; i++)
      if (!scalar_given[i])
        missing = {missing, " ", scalar_name[i]};
    for (int side = 0; side < 2; side++)
      for (int i = 0; i < PLATES; i++)
        if (!cap_given[side][i])
          missing = {missing, $sformatf(" cap_%0s_%0d", side ? "n" : "p", i)};
    for (int polarity = 0; polarity < 2; polarity++)
      for (int bit_index = 0; bit_index < 11; bit_index++)
        if (!step_given[polarity][bit_index])
          missing = {missing, $sformatf(" step_%0d_%0d", polarity, bit_index)};

    // The table needs two points at least, and both columns of each
    for (int i = 0; i < ((table_points > 2) ? table_points : 2); i++) begin
      if (!input_given[i])
        missing = {missing, $sformatf(" table_input_%0d", i)};
      if (!error_given[i])
        missing = {missing, $sformatf(" table_error_%0d", i)};
    end
    if (missing != "")
      $fatal(1, "asatrim_model: no value loaded for%0s", missing);

    for (int i = 1; i < table_points; i++)
      if (table_input[i] <= table_input[i - 1])
        $fatal(1, "asatrim_model: the sampling table's inputs do not rise at table_input_%0d", i);
    derive();
    shift_now     = 0.0;
    threshold_now = threshold_v(trim);
    hold_p  = vcm;
    hold_n  = vcm;
    track_p = vcm;
    track_n = vcm;
    complete = 1'b1;
  endtask

  // Set one parameter by name
  task automatic set_parameter(input string name, input real value, input string path,
                               input integer line_number);
    integer index;
    if (name == "vcm") vcm = value;
    else if (name == "vrefp") vrefp = value;
    else if (name == "vrefn") vrefn = value;
    else if (name == "parasitic_p") parasitic_p = value;
    else if (name == "parasitic_n") parasitic_n = value;
    else if (name == "tau_track_s") tau_track_s = value;
    else if (name == "temperature_c") temperature_c = value;
    else if (name == "threshold_zero_v") threshold_zero_v = value;
    else if (name == "step_polarity_v") step_polarity_v = value;
    else if (name == "noise_rms_v") noise_rms_v = value;
    else if ($sscanf(name, "cap_p_%d", index) == 1 && index >= 0 && index < PLATES) begin
      cap_p[index] = value;
      cap_given[0][index] = 1'b1;
    end
    else if ($sscanf(name, "cap_n_%d", index) == 1 && index >= 0 && index < PLATES) begin
      cap_n[index] = value;
      cap_given[1][index] = 1'b1;
    end
    else if ($sscanf(name, "step_0_%d", index) == 1 && index >= 0 && index < 11) begin
      step_v[0][index] = value;
      step_given[0][index] = 1'b1;
    end
    else if ($sscanf(name, "step_1_%d", index) == 1 && index >= 0 && index < 11) begin
      step_v[1][index] = value;
      step_given[1][index] = 1'b1;
    end
    else if ($sscanf(name, "table_input_%d", index) == 1 && index >= 0 && index < TABLE_POINTS) begin
      table_input[index] = value;
      input_given[index] = 1'b1;
      if (index + 1 > table_points) table_points = index + 1;
    end
    else if ($sscanf(name, "table_error_%d", index) == 1 && index >= 0 && index < TABLE_POINTS) begin
      table_error[index] = value;
      error_given[index] = 1'b1;
      if (index + 1 > table_points) table_points = index + 1;
    end
    else
      $fatal(1, "asatrim_model: %0s line %0d names no parameter '%0s'", path, line_number, name);

    for (int i = 0; i < SCALARS; i++)
      if (name == scalar_name[i])
        scalar_given[i] = 1'b1;
  endtask

  // Threshold of a trim word, input referred
  function real threshold_v(input logic [11:0] word);
    real threshold;
    threshold = threshold_zero_v + (word[11] ? step_polarity_v : 0.0);
    for (int bit_index = 0; bit_index < 11; bit_index++)
      if (word[bit_index])
        threshold += step_v[word[11]][bit_index];
    return threshold;
  endfunction

  // Draw a unit Gaussian
  function real gaussian();
    return $dist_normal(seed, 0, 1000000) * 1.0e-6;
  endfunction

  // Return the sampling-charge error of a held difference, interpolated
  function real charge_error(input real difference);
    integer i;
    i = 0;
    while (i < table_points - 2 && difference > table_input[i + 1])
      i++;
    return table_error[i] + (table_error[i + 1] - table_error[i])
           * (difference - table_input[i]) / (table_input[i + 1] - table_input[i]);
  endfunction

  // Advance one tracking side over an input segment that is linear in time
  //
  // The switch and its source resistance form one pole with the array, so the plate
  // follows a ramp of slope s with a lag of s tau, and the rest of its old error decays.
  function real follow(input real plate, input real start, input real stop,
                                 input real seconds);
    real slope, decay;
    if (seconds <= 0.0)
      return plate;
    slope = (stop - start) / seconds;
    decay = $exp(-seconds / tau_track_s);
    return stop - slope * tau_track_s + (plate - start + slope * tau_track_s) * decay;
  endfunction

  // Track the input while sample is high
  task advance();
    real seconds;
    seconds = ($realtime - last_time) * 1.0e-9;
    if (sample) begin
      track_p = follow(track_p, last_inp, vinp, seconds);
      track_n = follow(track_n, last_inn, vinn, seconds);
    end
    last_inp  = vinp;
    last_inn  = vinn;
    last_time = $realtime;
  endtask

  always @(vinp or vinn)
    advance();

  // Open the switches: hold with kT/C noise and the comparator's gate charge
  always @(negedge sample) begin
    real kelvin, difference;
    advance();
    kelvin = temperature_c + 273.15;
    hold_p = track_p + $sqrt(BOLTZMANN * kelvin / total_p) * gaussian();
    hold_n = track_n + $sqrt(BOLTZMANN * kelvin / total_n) * gaussian();
    difference = hold_p - hold_n;
    hold_p += charge_error(difference) / 2;
    hold_n -= charge_error(difference) / 2;
  end

  always @(posedge sample) begin
    advance();
    track_p = hold_p;
    track_n = hold_n;
  end

  // Follow the bottom plates between decisions
  //
  // The sum is written out, because a loop here took almost half of the whole model's time
  // in Icarus.
  always @(up or dn)
    shift_now = (up[0] ? shift_up[0] : dn[0] ? shift_down[0] : 0.0) +
                (up[1] ? shift_up[1] : dn[1] ? shift_down[1] : 0.0) +
                (up[2] ? shift_up[2] : dn[2] ? shift_down[2] : 0.0) +
                (up[3] ? shift_up[3] : dn[3] ? shift_down[3] : 0.0) +
                (up[4] ? shift_up[4] : dn[4] ? shift_down[4] : 0.0) +
                (up[5] ? shift_up[5] : dn[5] ? shift_down[5] : 0.0) +
                (up[6] ? shift_up[6] : dn[6] ? shift_down[6] : 0.0) +
                (up[7] ? shift_up[7] : dn[7] ? shift_down[7] : 0.0) +
                (up[8] ? shift_up[8] : dn[8] ? shift_down[8] : 0.0);

  always @(trim or threshold_zero_v or step_polarity_v)
    threshold_now = threshold_v(trim);

  // Decide at the rising clock edge, the top plates tied together while cal is high
  //
  // A decision more than eight sigma of noise from the threshold is taken without a draw,
  // because a draw would change it with a probability below 1e-15, and the draws took a
  // quarter of the model's time.
  always @(posedge clk) begin
    real margin;
    if (!complete)
      $fatal(1, "asatrim_model: a decision was asked for before check_parameters passed");
    if (cal)
      margin = -threshold_now;
    else if (sample) begin
      advance();
      margin = track_p - track_n - threshold_now;
    end else
      margin = hold_p - hold_n + shift_now - threshold_now;
    if (margin > 8.0 * noise_rms_v)
      comp <= 1'b1;
    else if (margin < -8.0 * noise_rms_v)
      comp <= 1'b0;
    else
      comp <= margin + noise_rms_v * gaussian() > 0.0;
  end

  // Start from the cal state
  initial begin
    comp      = 1'b0;
    last_time = 0;
    last_inp  = 0.0;
    last_inn  = 0.0;
  end

endmodule
