`timescale 1ns / 1ns

// gate netlist under ngspice's d_cosim, scalar ports in the order of the spice wrapper
module seq_event (
    input  wire CLK,
    input  wire EN,
    input  wire AVDD_OK,
    input  wire CORE_OK,
    input  wire CAL,
    input  wire CMP,
    input  wire TRIM0,
    input  wire TRIM1,
    input  wire TRIM2,
    input  wire TRIM3,
    output wire BIAS_EN,
    output wire STARTUP_EN,
    output wire CLAMP_N,
    output wire READY,
    output wire CODE0,
    output wire CODE1,
    output wire CODE2,
    output wire CODE3,
    output wire HALF,
    output wire CMP_EN,
    output wire TRIMQ0,
    output wire TRIMQ1,
    output wire TRIMQ2,
    output wire TRIMQ3,
    output wire SPAN_END
);

  wire [3:0] code;
  wire [3:0] trimq;

  seq gates (
      .CLK(CLK), .EN(EN), .AVDD_OK(AVDD_OK), .CORE_OK(CORE_OK),
      .BIAS_EN(BIAS_EN), .STARTUP_EN(STARTUP_EN), .CLAMP_N(CLAMP_N), .READY(READY),
      .CAL(CAL), .CMP(CMP), .TRIM({TRIM3, TRIM2, TRIM1, TRIM0}),
      .CODE(code), .HALF(HALF), .CMP_EN(CMP_EN), .TRIMQ(trimq), .SPAN_END(SPAN_END)
  );

  assign {CODE3, CODE2, CODE1, CODE0} = code;
  assign {TRIMQ3, TRIMQ2, TRIMQ1, TRIMQ0} = trimq;

endmodule
