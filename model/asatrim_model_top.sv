// ASATRIM engine around the analog model

module asatrim_model_top (
    input  real         vinp,
    input  real         vinn,
    input  logic        clk,
    input  logic        rst_n,
    input  logic        trim_load,
    input  logic [11:0] trim_in,
    output logic [9:0]  code,
    output logic        done,
    output logic        ready,
    output logic [11:0] trim,
    output logic        sample,
    output logic        cal,
    output logic        comp,
    output logic [8:0]  up,
    output logic [8:0]  dn
);

  timeunit 1ns;
  timeprecision 1fs;

  sar_engine engine (
      .clk      (clk),
      .rst_n    (rst_n),
      .comp     (comp),
      .trim_load(trim_load),
      .trim_in  (trim_in),
      .sample   (sample),
      .cal      (cal),
      .up       (up),
      .dn       (dn),
      .trim     (trim),
      .code     (code),
      .done     (done),
      .ready    (ready)
  );

  asatrim_model analog (
      .vinp  (vinp),
      .vinn  (vinn),
      .clk   (clk),
      .sample(sample),
      .cal   (cal),
      .up    (up),
      .dn    (dn),
      .trim  (trim),
      .comp  (comp)
  );

endmodule
