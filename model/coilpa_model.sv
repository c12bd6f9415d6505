`timescale 1ns/1ps

module coilpa_model (
  input  logic [31:0] en,
  input  real         vdd,
  output real         amplitude,
  output real         phase,
  output real         supply_current
);

  localparam integer CELLS = 32;
  localparam integer NAMES = 2 * CELLS + 28;
  localparam integer SIGNED = 2 * CELLS + 16;
  localparam real PI = 3.141592653589793;

  // design defaults: block runs at tt, array extracted
  real cunit_p [0:CELLS-1];
  real cunit_n [0:CELLS-1];
  real frequency = 2.44e9;
  real r_on_idle = 146.945;
  real c_top = 2.94499e-14;
  real c_plate = 1.98257e-14;
  real l_shunt = 2.07745e-09;
  real r_shunt = 3.18493;
  real l_series = 1.39152e-09;
  real r_series = 2.13333;
  real c_trap = 3.39729e-13;
  real c_match = 9.78412e-13;
  real r_load = 100.0;
  real vdd_ref = 1.8;
  real i_driver = 0.000156804;
  real i_gating_on = 0.000108546;
  real i_gating_off = 2.08312e-05;
  real i_lo = 0.00619518;
  real plate_p_re = -0.300058;
  real plate_p_im = -0.959904;
  real follow_p_re = 0.445271;
  real follow_p_im = 0.161731;
  real charge_p_re = 0.0773651;
  real charge_p_im = -1.30035;
  real plate_n_re = 0.307815;
  real plate_n_im = 0.969744;
  real follow_n_re = 0.433735;
  real follow_n_im = 0.16584;
  real charge_n_re = -0.146497;
  real charge_n_im = 1.1474;

  string names [0:NAMES-1];
  bit    given [0:NAMES-1];

  initial begin
    for (int k = 0; k < CELLS; k++) begin
      cunit_p[k] = 6.76657e-14;
      cunit_n[k] = 6.76657e-14;
    end
    read_parameters();
    evaluate();
  end

  always @(en, vdd) evaluate();

  // parameter file

  // names from SIGNED on are phasor parts, which may be negative
  function automatic void list_names();
    for (int k = 0; k < CELLS; k++) begin
      names[k] = $sformatf("cunit_p%0d", k);
      names[CELLS + k] = $sformatf("cunit_n%0d", k);
    end
    names[2*CELLS + 0]  = "frequency";
    names[2*CELLS + 1]  = "r_on_idle";
    names[2*CELLS + 2]  = "c_top";
    names[2*CELLS + 3]  = "c_plate";
    names[2*CELLS + 4]  = "l_shunt";
    names[2*CELLS + 5]  = "r_shunt";
    names[2*CELLS + 6]  = "l_series";
    names[2*CELLS + 7]  = "r_series";
    names[2*CELLS + 8]  = "c_trap";
    names[2*CELLS + 9]  = "c_match";
    names[2*CELLS + 10] = "r_load";
    names[2*CELLS + 11] = "vdd_ref";
    names[2*CELLS + 12] = "i_driver";
    names[2*CELLS + 13] = "i_gating_on";
    names[2*CELLS + 14] = "i_gating_off";
    names[2*CELLS + 15] = "i_lo";
    names[2*CELLS + 16] = "plate_p_re";
    names[2*CELLS + 17] = "plate_p_im";
    names[2*CELLS + 18] = "follow_p_re";
    names[2*CELLS + 19] = "follow_p_im";
    names[2*CELLS + 20] = "charge_p_re";
    names[2*CELLS + 21] = "charge_p_im";
    names[2*CELLS + 22] = "plate_n_re";
    names[2*CELLS + 23] = "plate_n_im";
    names[2*CELLS + 24] = "follow_n_re";
    names[2*CELLS + 25] = "follow_n_im";
    names[2*CELLS + 26] = "charge_n_re";
    names[2*CELLS + 27] = "charge_n_im";
  endfunction

  function automatic void assign_value(int index, real value);
    if (index < CELLS) cunit_p[index] = value;
    else if (index < 2*CELLS) cunit_n[index - CELLS] = value;
    else case (index - 2*CELLS)
      0:  frequency = value;
      1:  r_on_idle = value;
      2:  c_top = value;
      3:  c_plate = value;
      4:  l_shunt = value;
      5:  r_shunt = value;
      6:  l_series = value;
      7:  r_series = value;
      8:  c_trap = value;
      9:  c_match = value;
      10: r_load = value;
      11: vdd_ref = value;
      12: i_driver = value;
      13: i_gating_on = value;
      14: i_gating_off = value;
      15: i_lo = value;
      16: plate_p_re = value;
      17: plate_p_im = value;
      18: follow_p_re = value;
      19: follow_p_im = value;
      20: charge_p_re = value;
      21: charge_p_im = value;
      22: plate_n_re = value;
      23: plate_n_im = value;
      24: follow_n_re = value;
      25: follow_n_im = value;
      26: charge_n_re = value;
      27: charge_n_im = value;
    endcase
  endfunction

  function automatic bit blank(byte letter);
    return letter == 8'd32 || letter == 8'd9 || letter == 8'd10 || letter == 8'd13;
  endfunction

  function automatic string strip(string line);
    int first, last, stop;
    stop = line.len();
    for (int k = 0; k < line.len(); k++)
      if (line[k] == "#") begin
        stop = k;
        break;
      end
    first = 0;
    last = stop - 1;
    while (first <= last && blank(line[first])) first++;
    while (last >= first && blank(line[last])) last--;
    if (last < first) return "";
    return line.substr(first, last);
  endfunction

  task automatic read_parameters();
    string path, line, text, name, extra;
    real value;
    int fd, count, number, index;

    if (!$value$plusargs("coilpa_params=%s", path)) return;
    list_names();
    for (int k = 0; k < NAMES; k++) given[k] = 0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "coilpa_model: cannot open parameter file %0s", path);

    number = 0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      number++;
      text = strip(line);
      if (text.len() == 0) continue;
      count = $sscanf(text, "%s %f %s", name, value, extra);
      if (count != 2) $fatal(1, "coilpa_model: %0s:%0d: expected a name and a number, got '%0s'", path, number, text);
      if (value != value || value > 1e300 || value < -1e300)
        $fatal(1, "coilpa_model: %0s:%0d: %0s is not a finite number", path, number, name);
      index = -1;
      for (int k = 0; k < NAMES; k++) if (names[k] == name) index = k;
      if (index < 0) $fatal(1, "coilpa_model: %0s:%0d: unknown parameter %0s", path, number, name);
      if (given[index]) $fatal(1, "coilpa_model: %0s:%0d: %0s given twice", path, number, name);
      if (value < 0.0 && index < SIGNED)
        $fatal(1, "coilpa_model: %0s:%0d: %0s must not be negative", path, number, name);
      given[index] = 1;
      assign_value(index, value);
    end
    $fclose(fd);

    for (int k = 0; k < NAMES; k++)
      if (!given[k]) $fatal(1, "coilpa_model: %0s: missing parameter %0s", path, names[k]);
    if (frequency <= 0 || l_shunt <= 0 || c_match <= 0 || r_load <= 0 || vdd_ref <= 0)
      $fatal(1, "coilpa_model: %0s: frequency, l_shunt, c_match, r_load and vdd_ref must be positive", path);
    for (int k = 0; k < CELLS; k++)
      if (cunit_p[k] <= 0 || cunit_n[k] <= 0) $fatal(1, "coilpa_model: %0s: unit capacitors must be positive", path);
  endtask

  // complex division of (ar + j ai) by (br + j bi)

  task automatic divide(input real ar, ai, br, bi, output real cr, ci);
    real scale = br * br + bi * bi;
    cr = (ar * br + ai * bi) / scale;
    ci = (ai * br - ar * bi) / scale;
  endtask

  // thevenin half-circuit of "Design optimization guidelines for a class of RF switched-capacitor power
  // amplifiers", section 3, at the carrier, one side at a time: norton source and admittance of its top node

  // a switch near its current limit slews its plate, and while it slews (and in the dead time) the plate
  // follows the top through its capacitor, which a square-wave source misses. an enabled plate is therefore
  // plate + follow * v_top, both measured at two codes in block runs, each side its own because the phase
  // generator does not make the sides mirror images at every corner. the paper's square wave v1 behind r_on
  // is plate = v1 / (1 + jwCr), follow = jwCr / (1 + jwCr).
  task automatic top_node(input int side, input real vdd_now, output real in_re, in_im, y_re, y_im);
    real w, c, r, x, scale, v_re, v_im, share_re, share_im;
    w = 2 * PI * frequency;
    v_re = ((side == 0) ? plate_p_re : plate_n_re) * vdd_now / vdd_ref;
    v_im = ((side == 0) ? plate_p_im : plate_n_im) * vdd_now / vdd_ref;
    share_re = (side == 0) ? follow_p_re : follow_n_re;
    share_im = (side == 0) ? follow_p_im : follow_n_im;
    in_re = 0; in_im = 0; y_re = 0; y_im = 0;

    // enabled: jwC (plate - (1 - follow) v_top); idle: 1 / (r_on_idle + 1 / jwC)
    for (int k = 0; k < CELLS; k++) begin
      c = (side == 0) ? cunit_p[k] : cunit_n[k];
      if (en[k]) begin
        in_re += -w * c * v_im;
        in_im += w * c * v_re;
        y_re += w * c * share_im;
        y_im += w * c * (1 - share_re);
      end else begin
        r = r_on_idle;
        x = -1 / (w * c);
        scale = r * r + x * x;
        y_re += r / scale;
        y_im += -x / scale;
      end
    end

    // shunt coil with its loss, and the top's own parasitic
    scale = r_shunt * r_shunt + w * w * l_shunt * l_shunt;
    y_re += r_shunt / scale;
    y_im += -w * l_shunt / scale + w * c_top;
  endtask

  // thevenin source and impedance at rf with Cm, from the top node's norton form through L2 || C3
  task automatic rf_node(input real in_re, in_im, y_re, y_im,
                         output real v_re, v_im, z_re, z_im, b_re, b_im);
    real w, c_im, den_re, den_im, num_re, num_im, t_re, t_im;
    w = 2 * PI * frequency;

    // series branch: (R2 + jwL2) / (1 + jwC3 (R2 + jwL2))
    divide(r_series, w * l_series, 1 - w * c_trap * w * l_series, w * c_trap * r_series, b_re, b_im);

    // v = In Zc / (1 + Y (Zb + Zc)), z = (1 + Y Zb) Zc / (1 + Y (Zb + Zc)) with Zc = 1 / jwCm
    c_im = -1 / (w * c_match);
    den_re = 1 + y_re * b_re - y_im * (b_im + c_im);
    den_im = y_re * (b_im + c_im) + y_im * b_re;
    divide(-in_im * c_im, in_re * c_im, den_re, den_im, v_re, v_im);
    t_re = 1 + y_re * b_re - y_im * b_im;
    t_im = y_re * b_im + y_im * b_re;
    divide(-t_im * c_im, t_re * c_im, den_re, den_im, z_re, z_im);
  endtask

  // top = (In + Vrf / Zb) / (Y + 1 / Zb), from the rf node's voltage under load
  task automatic top_voltage(input real rf_re, rf_im, in_re, in_im, y_re, y_im, b_re, b_im,
                             output real top_re, top_im);
    real nb_re, nb_im, yb_re, yb_im;
    divide(rf_re, rf_im, b_re, b_im, nb_re, nb_im);
    divide(1.0, 0.0, b_re, b_im, yb_re, yb_im);
    divide(in_re + nb_re, in_im + nb_im, y_re + yb_re, y_im + yb_im, top_re, top_im);
  endtask

  task automatic evaluate();
    real in_re, in_im, y_re, y_im, v_re, v_im, z_re, z_im, b_re, b_im;
    real in_n_re, in_n_im, y_n_re, y_n_im, v_n_re, v_n_im, z_n_re, z_n_im, b_n_re, b_n_im;
    real i_re, i_im, out_re, out_im, top_re, top_im, top_n_re, top_n_im, degrees, charge, scale;
    int count;

    if (vdd != vdd || vdd < 0) begin
      amplitude = 0;
      phase = 0;
      supply_current = 0;
      return;
    end

    // both sides, with the load between rf_p and rf_n
    top_node(0, vdd, in_re, in_im, y_re, y_im);
    rf_node(in_re, in_im, y_re, y_im, v_re, v_im, z_re, z_im, b_re, b_im);
    top_node(1, vdd, in_n_re, in_n_im, y_n_re, y_n_im);
    rf_node(in_n_re, in_n_im, y_n_re, y_n_im, v_n_re, v_n_im, z_n_re, z_n_im, b_n_re, b_n_im);
    divide(v_re - v_n_re, v_im - v_n_im, z_re + z_n_re + r_load, z_im + z_n_im, i_re, i_im);
    out_re = r_load * i_re;
    out_im = r_load * i_im;

    // amplitude, and phase against the lo's rising crossing (sine reference)
    amplitude = $sqrt(out_re * out_re + out_im * out_im);
    degrees = (amplitude > 0) ? $atan2(out_im, out_re) * 180 / PI + 90 : 0;
    while (degrees > 180) degrees -= 360;
    while (degrees <= -180) degrees += 360;
    phase = degrees;

    // top nodes under load, for the charge that each enabled pmos draws a period. the slewing plate makes
    // it almost independent of the top, so charge_* (from the same block runs) is small against vdd.
    top_voltage(v_re - (i_re * z_re - i_im * z_im), v_im - (i_re * z_im + i_im * z_re),
                in_re, in_im, y_re, y_im, b_re, b_im, top_re, top_im);
    top_voltage(v_n_re + (i_re * z_n_re - i_im * z_n_im), v_n_im + (i_re * z_n_im + i_im * z_n_re),
                in_n_re, in_n_im, y_n_re, y_n_im, b_n_re, b_n_im, top_n_re, top_n_im);
    charge = 0;
    count = 0;
    for (int k = 0; k < CELLS; k++)
      if (en[k]) begin
        count++;
        charge += cunit_p[k] * (vdd + charge_p_re * top_re - charge_p_im * top_im) + c_plate * vdd;
        charge += cunit_n[k] * (vdd + charge_n_re * top_n_re - charge_n_im * top_n_im) + c_plate * vdd;
      end

    // driver, gating and lo currents scale with the supply as C V f
    scale = vdd / vdd_ref;
    supply_current = frequency * charge
                   + scale * (2 * count * (i_driver + i_gating_on) + 2 * (CELLS - count) * i_gating_off + i_lo);
  endtask

endmodule

module coilpa_model_code (
  input  logic [5:0]  code,
  input  real         vdd,
  output real         amplitude,
  output real         phase,
  output real         supply_current
);

  logic [31:0] en;

  always_comb begin
    for (int k = 0; k < 32; k++) en[k] = (code > k);
  end

  coilpa_model core (.en(en), .vdd(vdd), .amplitude(amplitude), .phase(phase), .supply_current(supply_current));

endmodule
