`timescale 1ns/1ps

// prints the model's figures for each code in the file +coilpa_codes=PATH, at the supply +coilpa_vdd=VOLTS
module coilpa_model_eval;

  logic [5:0] code;
  real vdd, amplitude, phase, supply_current;
  string path, line;
  int fd, value, count;

  coilpa_model_code model (.code(code), .vdd(vdd), .amplitude(amplitude), .phase(phase),
                           .supply_current(supply_current));

  initial begin
    if (!$value$plusargs("coilpa_vdd=%f", vdd)) $fatal(1, "coilpa_model_eval: no +coilpa_vdd");
    if (!$value$plusargs("coilpa_codes=%s", path)) $fatal(1, "coilpa_model_eval: no +coilpa_codes");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "coilpa_model_eval: cannot open %0s", path);
    code = 0;
    #1;
    $display("load %.9e", model.core.r_load);
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      count = $sscanf(line, "%d", value);
      if (count != 1 || value < 0 || value > 63) $fatal(1, "coilpa_model_eval: bad code line '%0s'", line);
      code = value;
      #1;
      $display("code %0d amplitude %.9e phase %.9e supply_current %.9e", value, amplitude, phase, supply_current);
    end
    $fclose(fd);
    $display("done");
    $finish;
  end

endmodule
