// SAR engine co-simulation wrapper

// The outputs are split into two vectors because the vlnggen shim tests bits
// with (1 << i) on an int, which loses every bit above 31. The instance still
// lists the 44 output nodes in one run, out_high first, each MSB first.
module sar_engine_cosim (
    input  [15:0] in_vec,
    output [11:0] out_high,
    output [31:0] out_low
);

  wire [43:0] out_vec;

  assign out_high = out_vec[43:32];
  assign out_low  = out_vec[31:0];

  sar_engine engine (
      .clk      (in_vec[15]),
      .rst_n    (in_vec[14]),
      .comp     (in_vec[13]),
      .trim_load(in_vec[12]),
      .trim_in  (in_vec[11:0]),
      .sample   (out_vec[43]),
      .cal      (out_vec[42]),
      .up       (out_vec[41:33]),
      .dn       (out_vec[32:24]),
      .trim     (out_vec[23:12]),
      .code     (out_vec[11:2]),
      .done     (out_vec[1]),
      .ready    (out_vec[0])
  );

endmodule
