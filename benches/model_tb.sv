// Model bench: calibration, ramp histogram, sine and DC conversions

module model_tb;

  timeunit 1ns;
  timeprecision 1fs;

  localparam real PERIOD = 1000.0 / 14.0;
  localparam real INPUT_STEP = 2.0;
  localparam integer HITS_PER_CODE = 32;
  localparam integer SINE_SAMPLES = 4096;
  localparam integer SINE_CYCLES = 2007;
  localparam integer SETTLING_FRAMES = 4;

  real vinp, vinn;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic trim_load = 1'b0;
  logic [11:0] trim_in = '0;
  logic [9:0] code;
  logic done, ready, sample, cal, comp;
  logic [11:0] trim;
  logic [8:0] up, dn;

  asatrim_model_top top (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Drive the differential input around vcm
  task automatic drive(input real difference);
    vinp = top.analog.vcm + difference / 2;
    vinn = top.analog.vcm - difference / 2;
  endtask

  // Open an output file or stop
  function automatic integer create(input string path);
    integer handle;
    handle = $fopen(path, "w");
    if (handle == 0)
      $fatal(1, "model_tb: cannot write %0s", path);
    return handle;
  endfunction

  // Sine input, stepped every INPUT_STEP ns over the end of tracking
  //
  // Only the last TRACK_TAIL ns before the switches open are stepped finely, because the
  // plate forgets what came earlier within a few time constants. The steps lie half a step
  // off the clock grid, so that no step shares a time with the edge that opens the switches,
  // and the model follows the input linearly between them.
  localparam real TRACK_TAIL = 80.0;
  real sine_amplitude;
  real sine_frequency;
  bit  sine_on = 1'b0;

  function automatic real sine_at(input realtime now);
    return sine_amplitude * $sin(2.0 * 3.14159265358979 * sine_frequency * now * 1.0e-9);
  endfunction

  always @(posedge sample) begin
    if (sine_on) begin
      #(INPUT_STEP / 2);
      drive(sine_at($realtime));
      #(3 * PERIOD - TRACK_TAIL - INPUT_STEP);
      while (sample) begin
        drive(sine_at($realtime));
        #(INPUT_STEP);
      end
    end
  end

  string parameters, capacitors, ramp_path, sine_path, dc_inputs, dc_path, word_text;
  integer handle, count, cycles, conversions, index;
  real lsb, start_v, stop_v, rate, value;
  realtime released;

  initial begin
    vinp = 0.7;
    vinn = 0.7;

    // Load the measured parameters
    if (!$value$plusargs("parameters=%s", parameters))
      $fatal(1, "model_tb: +parameters=FILE is missing");
    if (!$value$plusargs("capacitors=%s", capacitors))
      $fatal(1, "model_tb: +capacitors=FILE is missing");
    top.analog.load_parameters(parameters);
    top.analog.load_parameters(capacitors);
    top.analog.check_parameters();
    if (!$value$plusargs("seed=%d", top.analog.seed))
      top.analog.seed = 1;
    lsb = top.analog.lsb_v;
    drive(0.0);
    $display("model: LSB %.4f mV, alpha %.5f, threshold at word zero %+.3f mV",
             lsb * 1.0e3, top.analog.alpha, top.analog.threshold_zero_v * 1.0e3);

    // Calibrate, or load a word
    if ($value$plusargs("trim=%s", word_text)) begin
      trim_load = 1'b1;
      for (int i = 0; i < 12; i++)
        trim_in[11 - i] = (word_text.substr(i, i) == "1");
    end
    #(3.25 * PERIOD);
    rst_n = 1'b1;
    released = $realtime;
    cycles = 0;
    // Read ready 1 ns after each falling edge, once the edge's own update has landed
    while (!ready && cycles < 200) begin
      @(negedge clk);
      #1;
      cycles++;
    end
    if (!ready)
      $fatal(1, "model_tb: ready did not rise within 200 clocks");
    $display("ready_cycles = %0d", cycles);
    $display("trim_word = %b", trim);
    $display("residual_offset_mv = %.4f", top.analog.threshold_v(trim) * 1.0e3);
    repeat (SETTLING_FRAMES) @(posedge done);

    // Ramp from 2 % below code 0 to 2 % above code 1023, one step a frame
    if ($value$plusargs("ramp=%s", ramp_path)) begin
      handle = create(ramp_path);
      conversions = integer'(1.04 * 1024 * HITS_PER_CODE);
      start_v = -(512 + 0.02 * 1024) * lsb;
      stop_v = (512 + 0.02 * 1024) * lsb;
      // done rises on the edge that starts the next frame, so each input goes in
      // just after the done of the frame before
      @(posedge done);
      for (int k = 0; k < conversions; k++) begin
        #(INPUT_STEP / 2);
        drive(start_v + (stop_v - start_v) * k / (conversions - 1));
        @(posedge done);
        $fdisplay(handle, "%0d", code);
      end
      $fclose(handle);
      $display("model: %0d ramp conversions written to %0s", conversions, ramp_path);
    end

    // Sine at -0.5 dBFS, coherent with 4096 samples at 1 MS/s
    if ($value$plusargs("sine=%s", sine_path)) begin
      handle = create(sine_path);
      sine_amplitude = 512 * lsb * $pow(10.0, -0.5 / 20);
      sine_frequency = SINE_CYCLES * 1.0e6 / SINE_SAMPLES;
      sine_on = 1'b1;
      repeat (SETTLING_FRAMES) @(posedge done);
      for (int k = 0; k < SINE_SAMPLES; k++) begin
        @(posedge done);
        $fdisplay(handle, "%0d", code);
      end
      sine_on = 1'b0;
      $fclose(handle);
      $display("model: %0d sine samples written to %0s", SINE_SAMPLES, sine_path);
    end

    // DC inputs in volts, one conversion each
    if ($value$plusargs("dc_inputs=%s", dc_inputs)) begin
      if (!$value$plusargs("dc_codes=%s", dc_path))
        $fatal(1, "model_tb: +dc_inputs needs +dc_codes=FILE");
      handle = $fopen(dc_inputs, "r");
      if (handle == 0)
        $fatal(1, "model_tb: cannot open %0s", dc_inputs);
      index = create(dc_path);
      @(posedge done);
      while ($fscanf(handle, "%f", value) == 1) begin
        #(INPUT_STEP / 2);
        drive(value);
        @(posedge done);
        $fdisplay(index, "%.6f %0d", value, code);
      end
      if (!$feof(handle))
        $fatal(1, "model_tb: %0s holds a line that is not a number", dc_inputs);
      $fclose(handle);
      $fclose(index);
    end

    $finish;
  end

endmodule
