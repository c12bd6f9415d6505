`timescale 1ns / 1ps

module decoder_reset_tb;

  localparam real HALF = 31.25;
  localparam int RESET_CYCLES = 8;

  logic        clk_amp = 1'b0;
  logic        rst_n = 1'b1;
  logic [5:0]  code = 'x;
  logic [31:0] en;

  int samples = 0;
  int unknowns = 0;
  int enabled = 0;

  decoder dut (.clk_amp(clk_amp), .rst_n(rst_n), .code(code), .en(en));

  always #(HALF) clk_amp = ~clk_amp;

  task automatic sample(input string when);
    int bits_unknown;
    int bits_enabled;
    bits_unknown = 0;
    bits_enabled = 0;
    for (int k = 0; k < 32; k++) begin
      if (en[k] !== 1'b0 && en[k] !== 1'b1)
        bits_unknown++;
      else if (en[k] === 1'b1)
        bits_enabled++;
    end
    samples++;
    unknowns += bits_unknown;
    enabled += bits_enabled;
    if (bits_unknown > 0)
      $display("UNKNOWN %0.3f ns: en %b %s", $realtime, en, when);
    if (bits_enabled > 0)
      $display("ENABLED %0.3f ns: en %b %s", $realtime, en, when);
  endtask

  initial begin
    // let a clock edge load the unknown code before reset, then assert reset between edges
    @(posedge clk_amp);
    #10 rst_n = 1'b0;
    #1 sample("just after reset, before any clock edge");

    repeat (RESET_CYCLES) begin
      @(posedge clk_amp);
      #1 sample("in reset after a rising edge");
      @(negedge clk_amp);
      #1 sample("in reset after a falling edge");
    end

    // release between edges with the code still unknown
    #10 rst_n = 1'b1;
    #1 sample("just after release");
    @(posedge clk_amp);
    #1 sample("after the first rising edge, which loads the unknown code");
    #(HALF - 2.0) sample("before the second rising edge");

    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $display("reset_enabled = %0d", enabled);
    $finish;
  end

endmodule
