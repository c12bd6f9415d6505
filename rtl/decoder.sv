`timescale 1ns / 1ps

module decoder (
  input  logic        clk_amp,
  input  logic        rst_n,
  input  logic [5:0]  code,
  output logic [31:0] en
);

  logic [5:0]  code_q;
  logic [31:0] thermometer;

  always_ff @(posedge clk_amp or negedge rst_n)
    if (!rst_n)
      code_q <= '0;
    else
      code_q <= code;

  always_comb
    for (int k = 0; k < 32; k++)
      thermometer[k] = code_q > 6'(k);

  // each enable leaves its own flop with no gate after it, because a cell
  // samples its enable at any moment against clk_amp
  always_ff @(posedge clk_amp or negedge rst_n)
    if (!rst_n)
      en <= '0;
    else
      en <= thermometer;

endmodule
