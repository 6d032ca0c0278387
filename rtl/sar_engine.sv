// SAR engine

module sar_engine (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        comp,
    input  logic        trim_load,
    input  logic [11:0] trim_in,
    output logic        sample,
    output logic        cal,
    output logic [8:0]  up,
    output logic [8:0]  dn,
    output logic [11:0] trim,
    output logic [9:0]  code,
    output logic        done,
    output logic        ready
);

  localparam logic [3:0] MAJORITY   = 4'd5;
  localparam logic [3:0] LAST_STEP  = 4'd11;
  localparam logic [3:0] FINISH     = 4'd12;
  localparam logic [3:0] FRAME_LAST = 4'd13;

  // Reset synchroniser
  logic sync_first, sync_second;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      sync_first  <= 1'b0;
      sync_second <= 1'b0;
    end else begin
      sync_first  <= 1'b1;
      sync_second <= sync_first;
    end

  // Calibration state
  logic [3:0] step;
  logic [3:0] cycle;
  logic [3:0] ones;
  logic       polarity;
  logic       converted;
  logic [3:0] state;

  logic [3:0] ones_next;
  logic [3:0] zeros_next;
  logic       majority;
  logic       decided;
  logic       keep;
  logic [3:0] tested_bit;
  logic [3:0] plate;

  // Tally this vote, cycle being its number
  assign ones_next  = ones + {3'b000, comp};
  assign zeros_next = cycle - ones_next;
  assign majority   = (ones_next >= MAJORITY);
  assign decided    = majority || (zeros_next >= MAJORITY);
  assign keep       = (majority == polarity);

  assign tested_bit = LAST_STEP - step;
  assign plate      = FRAME_LAST - 4'd1 - state;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      step      <= '0;
      cycle     <= '0;
      ones      <= '0;
      polarity  <= 1'b0;
      converted <= 1'b0;
      state     <= '0;
      sample    <= 1'b0;
      // Hold the top plates at vcm through reset, because floating plates would
      // still be settling when the polarity is voted.
      cal       <= 1'b1;
      up        <= '0;
      dn        <= '0;
      trim      <= '0;
      code      <= '0;
      done      <= 1'b0;
      ready     <= 1'b0;
    end else if (!sync_second) begin

      // Read the trim inputs at release
      if (sync_first) begin
        if (trim_load) begin
          trim  <= trim_in;
          ready <= 1'b1;
          cal   <= 1'b0;
        end
      end

    end else if (!ready) begin

      // Finish calibration
      if (step == FINISH) begin
        if (cycle == 4'd1) begin
          ready <= 1'b1;
          cal   <= 1'b0;
        end else begin
          cycle <= cycle + 4'd1;
        end

      // Skip the settling cycle
      end else if (cycle == 4'd0) begin
        cycle <= 4'd1;
        ones  <= '0;

      // Count votes until one side holds five
      end else if (!decided) begin
        cycle <= cycle + 4'd1;
        ones  <= ones_next;

      // Decide the polarity and try coarse MSB
      end else if (step == 4'd0) begin
        polarity <= majority;
        trim     <= {majority, 1'b1, 10'b0};
        step     <= 4'd1;
        cycle    <= 4'd0;

      // Keep or clear the bit under test, then try the next
      end else begin
        if (!keep)
          trim[tested_bit] <= 1'b0;
        if (step != LAST_STEP)
          trim[tested_bit - 4'd1] <= 1'b1;
        step  <= step + 4'd1;
        cycle <= 4'd0;
      end

    end else begin

      // Advance the conversion frame
      state <= (state == FRAME_LAST) ? 4'd0 : state + 4'd1;

      if (state == 4'd0)
        sample <= 1'b1;
      if (state == 4'd3)
        sample <= 1'b0;

      done <= (state == 4'd0) && converted;

      // Move one plate pair per decision
      if (state >= 4'd4 && state < FRAME_LAST) begin
        if (comp)
          dn[plate] <= 1'b1;
        else
          up[plate] <= 1'b1;
      end

      // Load the code and return the plates to vcm
      if (state == FRAME_LAST) begin
        code      <= {dn, comp};
        up        <= '0;
        dn        <= '0;
        converted <= 1'b1;
      end
    end

endmodule
