// Engine bench around the analog model

`timescale 1ns / 1ps

module engine_bench_tb;

  localparam real PERIOD = 71.43;
  localparam real VCM = 0.7;
  localparam real OFFSET_LIMIT = 1.56e-3;
  localparam int  READY_LIMIT = 160;
  localparam int  CALIBRATION_EDGES = 124;
  localparam int  LOAD_EDGES = 2;
  localparam int  FRAME = 14;
  localparam int  CODE_TOLERANCE = 1;
  localparam int  SWEEP_POINTS = 48;

  real         vinp = VCM;
  real         vinn = VCM;
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        trim_load = 1'b0;
  logic [11:0] trim_in = '0;

  logic [9:0]  code;
  logic        done, ready, sample, cal, comp;
  logic [11:0] trim;
  logic [8:0]  up, dn;

  asatrim_model_top top (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Checks and failures
  int    failures = 0;
  int    checks = 0;
  string case_name = "start";

  task automatic check(input bit ok, input string message);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", case_name, message);
    end
  endtask

  // Count falling edges from reset release
  int edges = 0;
  int ready_edge = -1;

  always @(negedge clk)
    if (rst_n === 1'b1)
      edges++;

  always @(posedge rst_n) begin
    edges = 0;
    ready_edge = -1;
  end

  always @(posedge ready)
    ready_edge = edges;

  // Watch code around every rising edge of done
  //
  // code is loaded one clock before done rises and must then hold until the next load,
  // 13 clocks after done rose. A load that keeps the same value makes no event, so only
  // real changes are timed.
  realtime code_changed = -1.0e9;
  realtime done_rose = -1.0e9;
  int          done_count = 0;
  logic [9:0]  done_code;

  always @(code)
    if (rst_n === 1'b1) begin
      if ($realtime < done_rose + 13 * PERIOD - 1.0)
        check(1'b0, $sformatf("code changed to %0d %.1f ns after done rose, before the end of the frame",
                              code, $realtime - done_rose));
      code_changed = $realtime;
    end

  always @(posedge done) begin
    if (rst_n === 1'b1) begin
      check(ready === 1'b1, "done rose before ready");
      if (done_count == 0)
        check(edges == ready_edge + FRAME + 1,
              $sformatf("first done rose %0d falling edges after ready, expected %0d", edges - ready_edge, FRAME + 1));
      check($realtime - code_changed >= PERIOD - 1.0,
            $sformatf("code changed %.1f ns before done rose, less than one clock", $realtime - code_changed));
      if (done_count > 0 && done_rose > 0.0)
        check($realtime - done_rose > FRAME * PERIOD - 1.0 && $realtime - done_rose < FRAME * PERIOD + 1.0,
              $sformatf("done rose %.1f ns after the one before, not 14 clocks", $realtime - done_rose));
      done_rose = $realtime;
      done_code = code;
      done_count++;
    end
  end

  always @(negedge done)
    if (rst_n === 1'b1)
      check($realtime - done_rose > PERIOD - 1.0 && $realtime - done_rose < PERIOD + 1.0,
            $sformatf("done was high for %.1f ns, not one clock", $realtime - done_rose));

  always @(negedge rst_n) begin
    done_rose = -1.0e9;
    code_changed = -1.0e9;
    done_count = 0;
  end

  // Check the outputs after every falling edge
  //
  // Before ready the plates stay at vcm with cal high and sample low. After ready the trim
  // word must hold, and ready must stay high, until the next reset.
  logic        held_valid = 1'b0;
  logic [11:0] held_trim;

  always @(negedge rst_n)
    held_valid = 1'b0;

  always @(negedge clk) begin
    #1;
    if (rst_n === 1'b1) begin
      if (done === 1'b1 && ready !== 1'b1)
        check(1'b0, "done high while ready is low");
      if (ready !== 1'b1 && !(cal === 1'b1 && sample === 1'b0 && up === '0 && dn === '0))
        check(1'b0, $sformatf("before ready: cal %b, sample %b, up %b, dn %b", cal, sample, up, dn));
      if (held_valid) begin
        if (trim !== held_trim) begin
          check(1'b0, $sformatf("trim changed from %b to %b after ready", held_trim, trim));
          held_trim = trim;
        end
        if (ready !== 1'b1)
          check(1'b0, "ready fell without a reset");
      end
      if (ready === 1'b1 && !held_valid) begin
        held_valid = 1'b1;
        held_trim = trim;
      end
    end
  end

  // Model access
  real range_up;
  real range_down;
  real worst_residual = 0.0;
  int  worst_code_error = 0;
  real lsb;
  real model_noise;

  function automatic real threshold(input logic [11:0] word);
    return top.analog.threshold_v(word);
  endfunction

  // Assert reset, set the model and the trim inputs, and release
  //
  // rst_n moves 10 ns after a rising edge, so release and assertion fall between the
  // engine's edges and the asynchronous clear is seen on its own.
  task automatic assert_reset();
    @(posedge clk);
    #10 rst_n = 1'b0;
  endtask

  // Set the comparator's offset and noise through a parameter file
  string parameter_file;

  task automatic set_comparator(input real offset, input real noise);
    int handle;
    handle = $fopen(parameter_file, "w");
    if (handle == 0)
      $fatal(1, "cannot write the model parameter file %0s", parameter_file);
    $fdisplay(handle, "threshold_zero_v %.9e", offset);
    $fdisplay(handle, "noise_rms_v %.9e", noise);
    $fclose(handle);
    top.analog.load_parameters(parameter_file);
  endtask

  task automatic start(input real offset, input real noise, input int seed,
                       input logic load, input logic [11:0] word);
    if (rst_n !== 1'b0)
      assert_reset();
    set_comparator(offset, noise);
    top.analog.seed = seed;
    trim_load = load;
    trim_in = word;
    vinp = VCM;
    vinn = VCM;
    repeat (3) @(posedge clk);
    #10 rst_n = 1'b1;
  endtask

  // Wait for ready, at most 200 falling edges
  task automatic wait_ready();
    for (int i = 0; i < 200 && ready !== 1'b1; i++) begin
      @(negedge clk);
      #2;
    end
  endtask

  // Wait for a number of rising edges of done, at most two frames more than needed
  task automatic wait_done(input int count);
    int target;
    target = done_count + count;
    for (int i = 0; i < (count + 2) * FRAME && done_count < target; i++) begin
      @(negedge clk);
      #2;
    end
    check(done_count >= target, $sformatf("done rose %0d of %0d times", count - (target - done_count), count));
  endtask

  // Reset outputs, read 1 ns after rst_n falls
  task automatic check_reset_values(input string when);
    check(sample === 1'b0 && cal === 1'b1 && up === '0 && dn === '0 && trim === '0 && code === '0
          && done === 1'b0 && ready === 1'b0,
          $sformatf("%s: outputs not at reset values (sample %b cal %b up %b dn %b trim %b code %b done %b ready %b)",
                    when, sample, cal, up, dn, trim, code, done, ready));
  endtask

  // Calibrate one offset and check the word it leaves
  task automatic calibrate(input real offset, input real noise, input int seed,
                           output logic [11:0] word);
    start(offset, noise, seed, 1'b0, 12'b0_10101_101010);
    wait_ready();
    word = trim;
    check(ready === 1'b1, "ready did not rise within 200 clocks");
    check(ready_edge > 0 && ready_edge <= READY_LIMIT,
          $sformatf("ready rose at falling edge %0d, limit %0d", ready_edge, READY_LIMIT));
    if (offset < -range_up)
      check(word === 12'hfff, $sformatf("offset %.3f mV beyond the range: word %b, expected the full word 1_11111_111111",
                                        offset * 1e3, word));
    else if (offset > range_down)
      check(word === 12'h7ff, $sformatf("offset %.3f mV beyond the range: word %b, expected the full word 0_11111_111111",
                                        offset * 1e3, word));
    else begin
      check(threshold(word) <= OFFSET_LIMIT && threshold(word) >= -OFFSET_LIMIT,
            $sformatf("offset %.3f mV: word %b leaves %.3f mV", offset * 1e3, word, threshold(word) * 1e3));
      if (threshold(word) > worst_residual || -threshold(word) > worst_residual)
        worst_residual = (threshold(word) > 0.0) ? threshold(word) : -threshold(word);
    end
  endtask

  // Convert one DC input and check the code
  task automatic convert(input real volts);
    int expected;
    int error;
    vinp = VCM + volts / 2;
    vinn = VCM - volts / 2;
    wait_done(2);
    expected = $floor(volts / lsb + 512);
    if (expected < 0)
      expected = 0;
    if (expected > 1023)
      expected = 1023;
    error = int'(done_code) - expected;
    if (error > worst_code_error || -error > worst_code_error)
      worst_code_error = (error > 0) ? error : -error;
    check(error <= CODE_TOLERANCE && error >= -CODE_TOLERANCE,
          $sformatf("input %.4f mV gave code %0d, expected %0d", volts * 1e3, done_code, expected));
  endtask

  // Drop trim_load some clocks after reset release and check the outcome
  task automatic trim_load_case(input int clocks, input real offset, input logic [11:0] word);
    logic load_expected;
    case_name = $sformatf("trim_load falling %0d clocks after rst_n rises", clocks);
    $display("case: %s", case_name);
    start(offset, 0.0, 7, 1'b1, word);
    if (clocks == 0)
      trim_load = 1'b0;
    else
      #(clocks * PERIOD) trim_load = 1'b0;
    wait_ready();

    // The engine reads trim_load at the second falling edge after rst_n rises
    load_expected = (clocks * PERIOD > PERIOD / 2 - 10.0 + PERIOD);
    check(ready === 1'b1, "ready did not rise within 200 clocks");
    if (load_expected) begin
      check(trim === word, $sformatf("trim %b, expected the loaded word %b", trim, word));
      check(ready_edge == LOAD_EDGES, $sformatf("ready rose at falling edge %0d, expected %0d", ready_edge, LOAD_EDGES));
    end else begin
      check(trim !== word && threshold(trim) <= OFFSET_LIMIT && threshold(trim) >= -OFFSET_LIMIT,
            $sformatf("trim %b leaves %.3f mV, expected a calibrated word", trim, threshold(trim) * 1e3));
      check(ready_edge == CALIBRATION_EDGES,
            $sformatf("ready rose at falling edge %0d, expected %0d", ready_edge, CALIBRATION_EDGES));
    end
    wait_done(2);
  endtask

  int          dc_codes [18] = '{0, 1, 2, 64, 255, 256, 300, 510, 511, 512, 513, 700, 767, 768, 1000, 1021,
                                1022, 1023};
  logic [11:0] word;
  logic [11:0] reference;
  real         offset;

  initial begin
    if (!$value$plusargs("parameters=%s", parameter_file))
      $fatal(1, "no +parameters=PATH for the model parameter file");
    #1;
    lsb = top.analog.lsb_v;
    model_noise = top.analog.noise_rms_v;
    set_comparator(1.0e-3, model_noise);
    range_up = threshold(12'hfff) - threshold(12'h000);
    range_down = threshold(12'h000) - threshold(12'h7ff);
    $display("model: lsb %.4f mV, trim range +%.3f mV and -%.3f mV, noise %.1f uV rms",
             lsb * 1e3, range_up * 1e3, range_down * 1e3, model_noise * 1e6);
    check(lsb > 1.0e-3 && lsb < 2.0e-3, $sformatf("model LSB %.4f mV, expected about 1.6 mV", lsb * 1e3));
    check(range_up > 20.0e-3 && range_down > 20.0e-3,
          $sformatf("model trim range +%.3f and -%.3f mV, expected about 33 mV each way", range_up * 1e3, range_down * 1e3));
    check(threshold(12'h000) > 0.999e-3 && threshold(12'h000) < 1.001e-3,
          $sformatf("threshold %.4f mV at the word zero after loading an offset of 1 mV", threshold(12'h000) * 1e3));

    // Calibrate offsets across the whole range of both polarities
    case_name = "calibration sweep";
    $display("case: %s, %0d offsets from -%.3f to +%.3f mV", case_name, SWEEP_POINTS + 1, range_up * 1e3, range_down * 1e3);
    for (int point = 0; point <= SWEEP_POINTS; point++) begin
      offset = -range_up + (range_up + range_down) * point / SWEEP_POINTS;
      calibrate(offset, model_noise, 100 + point, word);
    end

    // Calibrate zero, the range ends and beyond
    case_name = "calibration at zero, the range ends and beyond";
    $display("case: %s", case_name);
    calibrate(0.0, model_noise, 11, word);
    calibrate(-range_up, model_noise, 12, word);
    calibrate(range_down, model_noise, 13, word);
    calibrate(-range_up - 2.0e-3, model_noise, 14, word);
    calibrate(range_down + 2.0e-3, model_noise, 15, word);
    calibrate(-range_up - 20.0e-3, model_noise, 16, word);
    calibrate(range_down + 20.0e-3, model_noise, 17, word);

    // Check code around done and the trim word while converting DC inputs
    case_name = "DC inputs";
    $display("case: %s", case_name);
    calibrate(-9.0e-3, model_noise, 21, word);
    foreach (dc_codes[i])
      convert((dc_codes[i] - 512 + 0.5) * lsb);
    convert(0.85);
    convert(-0.85);
    convert(0.5 * lsb);
    convert(-0.5 * lsb);

    // Hold the trim word while trim_load and trim_in move after ready
    case_name = "trim word held until reset";
    $display("case: %s", case_name);
    reference = trim;
    trim_in = ~trim;
    trim_load = 1'b1;
    wait_done(2);
    trim_load = 1'b0;
    trim_in = '0;
    wait_done(1);
    check(trim === reference, $sformatf("trim %b after trim_load and trim_in moved, %b before", trim, reference));

    // Load the trim word with trim_load falling 0, 1 and 3 clocks after release
    trim_load_case(0, -6.0e-3, 12'b0_10101_101010);
    trim_load_case(1, -6.0e-3, 12'b0_10101_101010);
    trim_load_case(3, -6.0e-3, 12'b0_10101_101010);

    // Reset in the middle of calibration, then calibrate afresh
    case_name = "reset in the middle of calibration";
    $display("case: %s", case_name);
    calibrate(12.0e-3, 0.0, 31, reference);
    start(12.0e-3, 0.0, 31, 1'b0, 12'b0_10101_101010);
    repeat (60) @(negedge clk);
    #2;
    check(ready === 1'b0 && cal === 1'b1 && trim !== '0,
          $sformatf("not calibrating 60 clocks after release: ready %b cal %b trim %b", ready, cal, trim));
    assert_reset();
    #1 check_reset_values("1 ns after rst_n fell");
    start(12.0e-3, 0.0, 31, 1'b0, 12'b0_10101_101010);
    wait_ready();
    check(ready_edge == CALIBRATION_EDGES,
          $sformatf("ready rose at falling edge %0d, expected %0d", ready_edge, CALIBRATION_EDGES));
    check(trim === reference, $sformatf("trim %b after the fresh calibration, %b uninterrupted", trim, reference));

    // Reset in the middle of a conversion, then calibrate afresh
    case_name = "reset in the middle of a conversion";
    $display("case: %s", case_name);
    vinp = VCM + 0.3;
    vinn = VCM - 0.3;
    wait_done(1);
    for (int i = 0; i < 2 * FRAME && !(sample === 1'b0 && (up !== '0 || dn !== '0)); i++) begin
      @(negedge clk);
      #2;
    end
    check(ready === 1'b1 && sample === 1'b0 && (up !== '0 || dn !== '0),
          $sformatf("not converting: ready %b sample %b up %b dn %b", ready, sample, up, dn));
    assert_reset();
    #1 check_reset_values("1 ns after rst_n fell");
    start(12.0e-3, 0.0, 31, 1'b0, 12'b0_10101_101010);
    wait_ready();
    check(ready_edge == CALIBRATION_EDGES,
          $sformatf("ready rose at falling edge %0d, expected %0d", ready_edge, CALIBRATION_EDGES));
    check(trim === reference, $sformatf("trim %b after the fresh calibration, %b uninterrupted", trim, reference));
    wait_done(2);

    $display("result: largest offset left within the range %.3f mV, largest code error %0d",
             worst_residual * 1e3, worst_code_error);
    $display("summary: %0d checks, %0d failures, %0d conversions in the last run", checks, failures, done_count);
    $finish;
  end

endmodule
