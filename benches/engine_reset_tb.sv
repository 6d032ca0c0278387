// Engine reset test

`timescale 1ns / 1ps

module engine_reset_tb;

  localparam real PERIOD = 71.43;
  localparam int  OUTPUT_BITS = 44;
  localparam int  RUN_CLOCKS = 200;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        comp = 1'b0;
  logic        trim_load = 1'b0;
  logic [11:0] trim_in = 12'b1_01101_010011;

  logic        sample, cal, done, ready;
  logic [8:0]  up, dn;
  logic [11:0] trim;
  logic [9:0]  code;

  logic [OUTPUT_BITS-1:0] flagged = '0;
  int unknown_before = 0;
  int checks = 0;
  int ready_runs = 0;
  int done_edges = 0;

  sar_engine engine (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Drive comp with a known pseudo-random sequence
  logic [15:0] lfsr = 16'hace1;

  always @(posedge clk) begin
    lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    comp <= lfsr[15];
  end

  // Count conversions
  always @(posedge done)
    done_edges++;

  // Count unknown bits of one output
  function automatic int unknown_bits(input logic [63:0] value, input int width);
    int count = 0;
    for (int i = 0; i < width; i++)
      if ($isunknown(value[i]))
        count++;
    return count;
  endfunction

  // Report each bit of one output the first time it is unknown
  task automatic check_output(input string name, input logic [63:0] value, input int width,
                              input int base, input string when);
    for (int i = 0; i < width; i++) begin
      if ($isunknown(value[i]) && !flagged[base + i]) begin
        flagged[base + i] = 1'b1;
        if (width == 1)
          $display("unknown %s is %b, %s", name, value[i], when);
        else
          $display("unknown %s[%0d] is %b, %s", name, i, value[i], when);
      end
    end
  endtask

  // Check every output bit
  task automatic check_outputs(input string when);
    checks++;
    check_output("sample", sample, 1, 0, when);
    check_output("cal", cal, 1, 1, when);
    check_output("up", up, 9, 2, when);
    check_output("dn", dn, 9, 11, when);
    check_output("trim", trim, 12, 20, when);
    check_output("code", code, 10, 32, when);
    check_output("done", done, 1, 42, when);
    check_output("ready", ready, 1, 43, when);
  endtask

  // Hold reset for three clocks from the middle of a high phase, then run on
  task automatic reset_and_run(input string name);
    @(posedge clk);
    #10 rst_n = 1'b0;
    $display("reset asserted (%s) at %.1f ns", name, $realtime);
    #1 check_outputs($sformatf("1 ns after rst_n fell (%s)", name));
    repeat (3) begin
      @(negedge clk);
      #1 check_outputs($sformatf("in reset (%s)", name));
    end
    @(posedge clk);
    #10 rst_n = 1'b1;
    $display("reset released (%s) at %.1f ns", name, $realtime);
    for (int clock = 1; clock <= RUN_CLOCKS; clock++) begin
      @(negedge clk);
      #1 check_outputs($sformatf("%0d clocks after release (%s)", clock, name));
    end
    if (ready === 1'b1)
      ready_runs++;
  endtask

  initial begin
    // Start from unknown registers with the clock running
    repeat (3) @(negedge clk);
    #1 unknown_before = unknown_bits({sample, cal, up, dn, trim, code, done, ready}, OUTPUT_BITS);
    $display("before reset: %0d of %0d output bits unknown", unknown_before, OUTPUT_BITS);

    // Calibrate, then convert
    reset_and_run("calibration");

    // Assert reset in the middle of a conversion, then load the trim word
    trim_load = 1'b1;
    reset_and_run("trim loaded");

    $display("coverage: ready high at the end of %0d of 2 runs, %0d rising edges of done",
             ready_runs, done_edges);
    $display("summary: %0d output bits, %0d checks, %0d unknown before reset, %0d unknown after reset",
             OUTPUT_BITS, checks, unknown_before, $countones(flagged));
    $finish;
  end

endmodule
