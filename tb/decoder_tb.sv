`timescale 1ns / 1ps

module decoder_tb;

  localparam real HALF = 31.25;
  localparam real VDD = 1.8;
  localparam real TOLERANCE = 1e-9;

  logic        clk_amp = 1'b0;
  logic        rst_n = 1'b0;
  logic [5:0]  code = '0;
  logic [31:0] en;

  // code whose enables should be on en now, and the code held in the retiming register
  logic [5:0]  expected = '0;
  logic [5:0]  held = '0;

  real amplitude_en, phase_en, current_en;
  real amplitude_code, phase_code, current_code;
  realtime edge_time = -1.0;
  int checks = 0;
  int failures = 0;

  decoder dut (.clk_amp(clk_amp), .rst_n(rst_n), .code(code), .en(en));

  coilpa_model model_en (.en(en), .vdd(VDD), .amplitude(amplitude_en), .phase(phase_en),
                         .supply_current(current_en));

  coilpa_model_code model_code (.code(expected), .vdd(VDD), .amplitude(amplitude_code), .phase(phase_code),
                                .supply_current(current_code));

  always #(HALF) clk_amp = ~clk_amp;

  always @(posedge clk_amp) edge_time = $realtime;

  always @(en)
    if (rst_n === 1'b1 && $realtime != edge_time) begin
      $display("FAIL %0.3f ns: en changed to %h away from a clock edge", $realtime, en);
      failures++;
    end

  function automatic int saturated(input logic [5:0] value);
    return value > 32 ? 32 : int'(value);
  endfunction

  task automatic fail(input string what);
    $display("FAIL %0.3f ns: code %0d, en %h: %s", $realtime, expected, en, what);
    failures++;
  endtask

  task automatic check(input string when);
    checks++;
    if ($isunknown(en))
      fail({"unknown enable ", when});
    else begin
      if ((en & (en + 32'd1)) != 32'd0)
        fail({"not a thermometer ", when});
      if ($countones(en) != saturated(expected))
        fail($sformatf("%0d cells enabled %s, expected %0d", $countones(en), when, saturated(expected)));
      if (amplitude_en - amplitude_code > TOLERANCE * amplitude_code + 1e-12
          || amplitude_code - amplitude_en > TOLERANCE * amplitude_code + 1e-12)
        fail($sformatf("model amplitude %g V from the enables %s, %g V for the code", amplitude_en, when,
                       amplitude_code));
    end
  endtask

  // apply at the falling edge, check at mid-cycle, before the rising edge and after it
  task automatic step(input logic [5:0] next);
    @(negedge clk_amp);
    #1 check("at mid-cycle");
    code = next;
    #(HALF - 2.0) check("before the clock edge");
    @(posedge clk_amp);
    expected = held;
    held = next;
    #1 check("after the clock edge");
  endtask

  initial begin
    #(HALF + 20.0) rst_n = 1'b1;

    // every code, upward neighbours
    for (int value = 0; value < 64; value++)
      step(6'(value));

    // downward neighbours
    for (int value = 62; value >= 0; value--)
      step(6'(value));

    // full swing
    step(6'd63);
    step(6'd0);
    step(6'd63);
    step(6'd63);
    step(6'd63);

    // asynchronous reset with every cell on
    @(negedge clk_amp);
    #5 rst_n = 1'b0;
    expected = '0;
    held = '0;
    #1 check("just after reset");
    @(posedge clk_amp);
    #1 check("in reset after a clock edge");
    #(HALF - 6.0) rst_n = 1'b1;

    step(6'd63);
    step(6'd17);
    step(6'd17);
    step(6'd17);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
