// Engine bench around the analog model

`timescale 1ns / 1ps

module engine_bench_tb;

  localparam real PERIOD = 71.43;
  localparam real VCM = 0.7;
  localparam real OFFSET_LIMIT = 1.56e-3;
  localparam int  READY_LIMIT = 160;
  localparam int  FASTEST_EDGES = 76;
  localparam int  SLOWEST_EDGES = 124;
  localparam int  LOAD_EDGES = 2;
  localparam int  MAX_EDGES = 200;
  localparam int  STEPS = 12;
  localparam int  VOTES = 9;
  localparam int  RANDOM_SEQUENCES = 200;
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

  // Second engine, whose comparator the testbench scripts
  logic        scripted_rst_n = 1'b0;
  logic        scripted_comp = 1'b0;
  logic        scripted_sample, scripted_cal, scripted_done, scripted_ready;
  logic [8:0]  scripted_up, scripted_dn;
  logic [11:0] scripted_trim;
  logic [9:0]  scripted_code;

  sar_engine scripted (
      .clk      (clk),
      .rst_n    (scripted_rst_n),
      .comp     (scripted_comp),
      .trim_load(1'b0),
      .trim_in  (12'b0),
      .sample   (scripted_sample),
      .cal      (scripted_cal),
      .up       (scripted_up),
      .dn       (scripted_dn),
      .trim     (scripted_trim),
      .code     (scripted_code),
      .done     (scripted_done),
      .ready    (scripted_ready)
  );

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

  // Count falling edges from reset release, and keep the decision the engine reads at each
  int edges = 0;
  int ready_edge = -1;
  bit decisions [MAX_EDGES + 1];

  always @(negedge clk)
    if (rst_n === 1'b1) begin
      edges++;
      if (edges <= MAX_EDGES)
        decisions[edges] = (comp === 1'b1);
    end

  always @(posedge rst_n) begin
    edges = 0;
    ready_edge = -1;
    for (int e = 0; e <= MAX_EDGES; e++)
      decisions[e] = 1'b0;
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
  // Before ready the plates stay at vcm with cal high and sample low, and code stays zero.
  // After ready the trim word must hold, and ready must stay high, until the next reset.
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
      if (ready !== 1'b1 && code !== '0)
        check(1'b0, $sformatf("before ready: code %b", code));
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
  real worst_noiseless = 0.0;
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

  // Set the comparator's offset and noise through a parameter file over the typical ones
  string parameter_file;
  string capacitor_file;
  string comparator_file;

  task automatic set_comparator(input real offset, input real noise);
    int handle;
    handle = $fopen(comparator_file, "w");
    if (handle == 0)
      $fatal(1, "cannot write the model parameter file %0s", comparator_file);
    $fdisplay(handle, "threshold_zero_v %.9e", offset);
    $fdisplay(handle, "noise_rms_v %.9e", noise);
    $fclose(handle);
    top.analog.load_parameters(comparator_file);
    top.analog.check_parameters();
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

  // Reference search: a majority of nine, each step stopped at the fifth vote of either side
  //
  // reference_stream[e] is the decision read at falling edge e after reset release. Edges 1
  // and 2 pass the reset synchroniser, and the first edge of every step is its settling
  // decision. The search gives the word expected after every edge and the edge of ready.
  bit          reference_stream [MAX_EDGES + 1];
  logic [11:0] reference_trim [MAX_EDGES + 1];
  int          reference_ready;

  // Return the word after one step's majority, polarity first, then each bit MSB first
  function automatic logic [11:0] step_word(input logic [11:0] word, input int step,
                                            input logic polarity, input logic majority);
    if (step == 0)
      return {majority, 1'b1, 10'b0};
    if (majority != polarity)
      word[11 - step] = 1'b0;
    if (step != STEPS - 1)
      word[10 - step] = 1'b1;
    return word;
  endfunction

  task automatic reference_search();
    int          position, ones, zeros;
    logic [11:0] word;
    logic        polarity, majority;
    word = '0;
    polarity = 1'b0;
    position = LOAD_EDGES + 1;
    for (int e = 0; e <= MAX_EDGES; e++)
      reference_trim[e] = '0;
    for (int step = 0; step < STEPS; step++) begin

      // Skip the settling decision, then vote until one side holds five
      position++;
      ones = 0;
      zeros = 0;
      while (ones < 5 && zeros < 5) begin
        if (reference_stream[position])
          ones++;
        else
          zeros++;
        position++;
      end
      majority = (ones == 5);

      // Take the polarity, or keep or clear the bit under test, and try the next
      if (step == 0)
        polarity = majority;
      word = step_word(word, step, polarity, majority);
      for (int e = position - 1; e <= MAX_EDGES; e++)
        reference_trim[e] = word;
    end

    // Two finishing edges follow the last decision
    reference_ready = position + 1;
  endtask

  // Check the calibration just ended against the reference search on its own decisions
  task automatic check_reference();
    for (int e = 0; e <= MAX_EDGES; e++)
      reference_stream[e] = decisions[e];
    reference_search();
    check(ready_edge == reference_ready,
          $sformatf("ready rose at falling edge %0d, the reference search at %0d", ready_edge, reference_ready));
    check(trim === reference_trim[MAX_EDGES],
          $sformatf("word %b, the reference search found %b", trim, reference_trim[MAX_EDGES]));
  endtask

  // Decisions of a scripted calibration, a settling decision and nine votes a step
  //
  // votes[step] lists the first vote in its MSB. A nine-vote engine decides each step by
  // the majority of all nine.
  bit       script_settle [STEPS];
  bit [8:0] script_votes [STEPS];
  bit       script_sync [2];

  function automatic logic [11:0] nine_vote_word();
    logic [11:0] word;
    logic        polarity, majority;
    word = '0;
    polarity = 1'b0;
    for (int step = 0; step < STEPS; step++) begin
      majority = ($countones(script_votes[step]) >= 5);
      if (step == 0)
        polarity = majority;
      word = step_word(word, step, polarity, majority);
    end
    return word;
  endfunction

  // Lay the script out by edge as an engine that stops at the fifth vote reads it
  //
  // The votes after the fifth of either side never reach the engine. The edges after
  // the last step alternate, so that an engine that reads too far sees no steady input.
  task automatic lay_out_script();
    int position, ones, zeros;
    reference_stream[1] = script_sync[0];
    reference_stream[2] = script_sync[1];
    position = LOAD_EDGES + 1;
    for (int step = 0; step < STEPS; step++) begin
      reference_stream[position++] = script_settle[step];
      ones = 0;
      zeros = 0;
      for (int vote = 0; vote < VOTES && ones < 5 && zeros < 5; vote++) begin
        reference_stream[position++] = script_votes[step][8 - vote];
        if (script_votes[step][8 - vote])
          ones++;
        else
          zeros++;
      end
    end
    for (int e = position; e <= MAX_EDGES; e++)
      reference_stream[e] = e[0];
  endtask

  // Run the scripted engine through one calibration and check it edge by edge
  //
  // comp moves 1 ns after each rising edge and is read at the falling edge after it. The
  // word after every edge must be the reference search's, ready must rise at the same
  // edge, and the word must be the nine-vote engine's.
  int scripted_ready_edge;
  int scripted_first_change;

  task automatic scripted_calibration(input string label);
    logic [11:0] expected_word;
    string       trim_message;
    string       idle_message;
    lay_out_script();
    reference_search();
    expected_word = nine_vote_word();
    trim_message = "";
    idle_message = "";
    scripted_ready_edge = -1;
    scripted_first_change = -1;

    // Reset for three clocks, release 10 ns after a rising edge
    @(posedge clk);
    #10 scripted_rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #10 scripted_rst_n = 1'b1;
    scripted_comp = reference_stream[1];

    for (int e = 1; e <= MAX_EDGES && (scripted_ready_edge < 0 || e <= reference_ready + 1); e++) begin
      @(negedge clk);
      #1;
      if (scripted_trim !== reference_trim[e] && trim_message == "")
        trim_message = $sformatf("after falling edge %0d the word is %b, the reference's %b",
                                 e, scripted_trim, reference_trim[e]);
      if (scripted_trim !== '0 && scripted_first_change < 0)
        scripted_first_change = e;
      if (scripted_ready === 1'b1 && scripted_ready_edge < 0)
        scripted_ready_edge = e;
      if (scripted_ready !== 1'b1 && idle_message == ""
          && !(scripted_cal === 1'b1 && scripted_sample === 1'b0 && scripted_up === '0 && scripted_dn === '0
               && scripted_code === '0 && scripted_done === 1'b0))
        idle_message = $sformatf("before ready at falling edge %0d: cal %b, sample %b, up %b, dn %b, code %b, done %b",
                                 e, scripted_cal, scripted_sample, scripted_up, scripted_dn, scripted_code,
                                 scripted_done);
      @(posedge clk);
      #1 scripted_comp = reference_stream[(e < MAX_EDGES) ? e + 1 : MAX_EDGES];
    end

    check(scripted_ready_edge == reference_ready,
          $sformatf("%s: ready rose at falling edge %0d, the reference search at %0d",
                    label, scripted_ready_edge, reference_ready));
    check(scripted_ready_edge >= FASTEST_EDGES && scripted_ready_edge <= SLOWEST_EDGES,
          $sformatf("%s: ready rose at falling edge %0d, outside %0d to %0d",
                    label, scripted_ready_edge, FASTEST_EDGES, SLOWEST_EDGES));
    check(trim_message == "", $sformatf("%s: %s", label, trim_message));
    check(scripted_trim === expected_word,
          $sformatf("%s: word %b, the nine-vote engine's %b", label, scripted_trim, expected_word));
    check(idle_message == "", $sformatf("%s: %s", label, idle_message));

    @(posedge clk);
    #10 scripted_rst_n = 1'b0;
  endtask

  // Script one pattern pair in four arrangements: all steps A, all B, and alternating
  //
  // With every step clear, each takes its settling edge and five votes, so the polarity is
  // decided at edge 8 and ready rises at edge 76.
  task automatic pattern_case(input string label, input bit settle_a, input bit [8:0] votes_a,
                              input bit settle_b, input bit [8:0] votes_b, input bit clear);
    for (int arrangement = 0; arrangement < 4; arrangement++) begin
      for (int step = 0; step < STEPS; step++) begin
        bit use_a;
        case (arrangement)
          0: use_a = 1'b1;
          1: use_a = 1'b0;
          2: use_a = (step % 2 == 0);
          default: use_a = (step % 2 == 1);
        endcase
        script_settle[step] = use_a ? settle_a : settle_b;
        script_votes[step] = use_a ? votes_a : votes_b;
      end
      script_sync[0] = ~votes_a[8];
      script_sync[1] = ~votes_a[8];
      scripted_calibration($sformatf("%s, settle %b votes %b and settle %b votes %b, arrangement %0d",
                                     label, settle_a, votes_a, settle_b, votes_b, arrangement));
      if (clear) begin
        check(scripted_first_change == LOAD_EDGES + 6,
              $sformatf("%s, arrangement %0d: the word first changed at falling edge %0d, expected %0d",
                        label, arrangement, scripted_first_change, LOAD_EDGES + 6));
        check(scripted_ready_edge == FASTEST_EDGES,
              $sformatf("%s, arrangement %0d: ready rose at falling edge %0d, expected %0d",
                        label, arrangement, scripted_ready_edge, FASTEST_EDGES));
      end
    end
  endtask

  // Reset outputs, read 1 ns after rst_n falls
  task automatic check_reset_values(input string when);
    check(sample === 1'b0 && cal === 1'b1 && up === '0 && dn === '0 && trim === '0 && code === '0
          && done === 1'b0 && ready === 1'b0,
          $sformatf("%s: outputs not at reset values (sample %b cal %b up %b dn %b trim %b code %b done %b ready %b)",
                    when, sample, cal, up, dn, trim, code, done, ready));
  endtask

  // Calibrate one offset and check the word it leaves
  //
  // Without noise the search must end within one fine step of the polarity in use.
  task automatic calibrate(input real offset, input real noise, input int seed,
                           output logic [11:0] word);
    real fine_step;
    start(offset, noise, seed, 1'b0, 12'b0_10101_101010);
    wait_ready();
    word = trim;
    check(ready === 1'b1, "ready did not rise within 200 clocks");
    check(ready_edge > 0 && ready_edge <= READY_LIMIT,
          $sformatf("ready rose at falling edge %0d, limit %0d", ready_edge, READY_LIMIT));
    check_reference();
    fine_step = top.analog.step_v[word[11]][0];
    if (fine_step < 0.0)
      fine_step = -fine_step;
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
      if (noise == 0.0) begin
        check(threshold(word) <= fine_step && threshold(word) >= -fine_step,
              $sformatf("offset %.3f mV without noise: word %b leaves %.4f mV, more than one fine step of %.4f mV",
                        offset * 1e3, word, threshold(word) * 1e3, fine_step * 1e3));
        if (threshold(word) > worst_noiseless || -threshold(word) > worst_noiseless)
          worst_noiseless = (threshold(word) > 0.0) ? threshold(word) : -threshold(word);
      end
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
      check_reference();
    end
    wait_done(2);
  endtask

  int          dc_codes [18] = '{0, 1, 2, 64, 255, 256, 300, 510, 511, 512, 513, 700, 767, 768, 1000, 1021,
                                1022, 1023};
  logic [11:0] word;
  logic [11:0] reference;
  real         offset;
  int          random_state = 5;
  int          leanings [7] = '{0, 10, 30, 50, 70, 90, 100};
  int          random_ready_sum = 0;
  int          random_ready_low = MAX_EDGES;
  int          random_ready_high = 0;

  initial begin
    if (!$value$plusargs("parameters=%s", parameter_file))
      $fatal(1, "no +parameters=PATH for the model parameter file");
    if (!$value$plusargs("capacitors=%s", capacitor_file))
      $fatal(1, "no +capacitors=PATH for the model capacitor file");
    if (!$value$plusargs("comparator=%s", comparator_file))
      $fatal(1, "no +comparator=PATH for the comparator's own parameter file");
    #1;
    top.analog.load_parameters(parameter_file);
    top.analog.load_parameters(capacitor_file);
    top.analog.check_parameters();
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

    // Settling decisions that would tip the vote if counted
    case_name = "settling decision never counted";
    $display("case: %s", case_name);
    pattern_case("four then five", 1'b1, 9'b111100000, 1'b0, 9'b000011111, 1'b0);
    pattern_case("four late", 1'b1, 9'b000011110, 1'b0, 9'b111100001, 1'b0);

    // Four votes lose wherever they fall, whether the last vote is theirs or not
    case_name = "four votes of nine never win";
    $display("case: %s", case_name);
    pattern_case("four first", 1'b0, 9'b111100000, 1'b1, 9'b000011111, 1'b0);
    pattern_case("four last", 1'b0, 9'b000001111, 1'b1, 9'b111110000, 1'b0);
    pattern_case("four spread", 1'b0, 9'b010101010, 1'b1, 9'b101010101, 1'b0);
    pattern_case("four around", 1'b0, 9'b100000111, 1'b1, 9'b011111000, 1'b0);

    // Five votes win whether they come first or last
    case_name = "five votes of nine always win";
    $display("case: %s", case_name);
    pattern_case("five first", 1'b0, 9'b111110000, 1'b1, 9'b000001111, 1'b0);
    pattern_case("five last", 1'b0, 9'b000011111, 1'b1, 9'b111100000, 1'b0);
    pattern_case("five spread", 1'b0, 9'b010101011, 1'b1, 9'b101010100, 1'b0);

    // Five equal votes end a step after five decisions
    case_name = "five equal votes end the step";
    $display("case: %s", case_name);
    pattern_case("equal", 1'b0, 9'b111111111, 1'b1, 9'b000000000, 1'b1);
    pattern_case("equal", 1'b1, 9'b111111111, 1'b0, 9'b000000000, 1'b1);

    // Seeded random decisions, each step with its own leaning
    case_name = "random decisions against the reference search";
    $display("case: %s, %0d sequences", case_name, RANDOM_SEQUENCES);
    for (int sequence_index = 0; sequence_index < RANDOM_SEQUENCES; sequence_index++) begin
      for (int step = 0; step < STEPS; step++) begin
        int leaning;
        leaning = leanings[$unsigned($random(random_state)) % 7];
        script_settle[step] = ($unsigned($random(random_state)) % 2 == 1);
        for (int vote = 0; vote < VOTES; vote++)
          script_votes[step][vote] = ($unsigned($random(random_state)) % 100 < leaning);
      end
      script_sync[0] = ($unsigned($random(random_state)) % 2 == 1);
      script_sync[1] = ($unsigned($random(random_state)) % 2 == 1);
      scripted_calibration($sformatf("sequence %0d", sequence_index));
      random_ready_sum += scripted_ready_edge;
      if (scripted_ready_edge < random_ready_low)
        random_ready_low = scripted_ready_edge;
      if (scripted_ready_edge > random_ready_high)
        random_ready_high = scripted_ready_edge;
    end
    $display("result: ready of the random sequences at falling edges %0d to %0d, %.1f on average",
             random_ready_low, random_ready_high, real'(random_ready_sum) / RANDOM_SEQUENCES);

    // Calibrate offsets across the whole range of both polarities
    case_name = "calibration sweep";
    $display("case: %s, %0d offsets from -%.3f to +%.3f mV", case_name, SWEEP_POINTS + 1, range_up * 1e3, range_down * 1e3);
    for (int point = 0; point <= SWEEP_POINTS; point++) begin
      offset = -range_up + (range_up + range_down) * point / SWEEP_POINTS;
      calibrate(offset, model_noise, 100 + point, word);
    end

    // Same offsets without noise
    case_name = "calibration sweep without noise";
    $display("case: %s", case_name);
    for (int point = 0; point <= SWEEP_POINTS; point++) begin
      offset = -range_up + (range_up + range_down) * point / SWEEP_POINTS;
      calibrate(offset, 0.0, 200 + point, word);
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
    check_reference();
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
    check_reference();
    check(trim === reference, $sformatf("trim %b after the fresh calibration, %b uninterrupted", trim, reference));
    wait_done(2);

    $display("result: largest offset left within the range %.3f mV, %.4f mV without noise, largest code error %0d",
             worst_residual * 1e3, worst_noiseless * 1e3, worst_code_error);
    $display("summary: %0d checks, %0d failures, %0d conversions in the last run", checks, failures, done_count);
    $finish;
  end

endmodule
