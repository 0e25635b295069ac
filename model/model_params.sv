// copdds model parameters

`timescale 1ns / 1fs

package model_params;

  localparam int GRID_POINTS = 45;
  localparam int UNITS = 31;
  localparam real PERIOD_S = 1.0 / 10.24e6;

  string corner;
  real temp_c;
  real gm1_vid[GRID_POINTS];
  real gm1_i[GRID_POINTS];
  real gm1_chop_loss, gm1_offset_a, gm1_leak_s;
  real dac_unit[UNITS];
  real dac_switch_error_a, dac_switch_slope_s;
  real rz1_ohm, c1_f;
  real int2_gm_s, int2_v1_zero_v, int2_imax_a, int2_go_s;
  real rz2_ohm, c2_f, int2_tau_s, int2_vlo_v, int2_vhi_v;
  real comp_trip_v, comp_noise_vrms;
  real noise_chopped_v_rthz, noise_unchopped_v_rthz, noise_flicker_corner_hz, noise_gain_s;

  // noise switch and the gaussian pair held back by the generator
  bit noise_on = 1'b1;
  bit spare_ready = 1'b0;
  real spare;

  string names[$] = '{"corner", "temp_c", "gm1_vid", "gm1_i", "gm1_chop_loss", "gm1_offset_a",
      "gm1_leak_s", "dac_unit", "dac_switch_error_a", "dac_switch_slope_s", "rz1_ohm", "c1_f",
      "int2_gm_s", "int2_v1_zero_v", "int2_imax_a", "int2_go_s", "rz2_ohm", "c2_f",
      "int2_tau_s", "int2_vlo_v", "int2_vhi_v", "comp_trip_v", "comp_noise_vrms",
      "noise_chopped_v_rthz", "noise_unchopped_v_rthz", "noise_flicker_corner_hz",
      "noise_gain_s"};

  function automatic int expected_count(input string name);
    case (name)
      "gm1_vid", "gm1_i": return GRID_POINTS;
      "dac_unit": return UNITS;
      default: begin
        foreach (names[k]) if (names[k] == name) return 1;
        return 0;
      end
    endcase
  endfunction

  function automatic bit is_space(input byte c);
    return c == " " || c == "\t" || c == "\r" || c == "\n";
  endfunction

  function automatic bit is_digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  // accept [sign] digits [. digits] [e [sign] digits], nothing else
  function automatic bit is_number(input string token);
    int i = 0;
    int mantissa = 0;
    int exponent = 0;
    if (i < token.len() && (token[i] == "+" || token[i] == "-")) i++;
    while (i < token.len() && is_digit(token[i])) begin
      i++;
      mantissa++;
    end
    if (i < token.len() && token[i] == ".") begin
      i++;
      while (i < token.len() && is_digit(token[i])) begin
        i++;
        mantissa++;
      end
    end
    if (mantissa == 0) return 1'b0;
    if (i < token.len() && (token[i] == "e" || token[i] == "E")) begin
      i++;
      if (i < token.len() && (token[i] == "+" || token[i] == "-")) i++;
      while (i < token.len() && is_digit(token[i])) begin
        i++;
        exponent++;
      end
      if (exponent == 0) return 1'b0;
    end
    return i == token.len();
  endfunction

  function automatic void split(input string line, ref string words[$]);
    int start = -1;
    words.delete();
    for (int i = 0; i <= line.len(); i++) begin
      if (i == line.len() || is_space(line[i])) begin
        if (start >= 0) words.push_back(line.substr(start, i - 1));
        start = -1;
      end else if (start < 0) begin
        start = i;
      end
    end
  endfunction

  function automatic void store(input string name, input real values[$]);
    case (name)
      "temp_c": temp_c = values[0];
      "gm1_vid": foreach (gm1_vid[k]) gm1_vid[k] = values[k];
      "gm1_i": foreach (gm1_i[k]) gm1_i[k] = values[k];
      "gm1_chop_loss": gm1_chop_loss = values[0];
      "gm1_offset_a": gm1_offset_a = values[0];
      "gm1_leak_s": gm1_leak_s = values[0];
      "dac_unit": foreach (dac_unit[k]) dac_unit[k] = values[k];
      "dac_switch_error_a": dac_switch_error_a = values[0];
      "dac_switch_slope_s": dac_switch_slope_s = values[0];
      "rz1_ohm": rz1_ohm = values[0];
      "c1_f": c1_f = values[0];
      "int2_gm_s": int2_gm_s = values[0];
      "int2_v1_zero_v": int2_v1_zero_v = values[0];
      "int2_imax_a": int2_imax_a = values[0];
      "int2_go_s": int2_go_s = values[0];
      "rz2_ohm": rz2_ohm = values[0];
      "c2_f": c2_f = values[0];
      "int2_tau_s": int2_tau_s = values[0];
      "int2_vlo_v": int2_vlo_v = values[0];
      "int2_vhi_v": int2_vhi_v = values[0];
      "comp_trip_v": comp_trip_v = values[0];
      "comp_noise_vrms": comp_noise_vrms = values[0];
      "noise_chopped_v_rthz": noise_chopped_v_rthz = values[0];
      "noise_unchopped_v_rthz": noise_unchopped_v_rthz = values[0];
      "noise_flicker_corner_hz": noise_flicker_corner_hz = values[0];
      "noise_gain_s": noise_gain_s = values[0];
      default: ;
    endcase
  endfunction

  function automatic void require(input bit condition, input string path, input string what);
    if (!condition) $fatal(1, "params: %s: %s", path, what);
  endfunction

  // read the file, stop on any name, count or number that is not as specified
  function automatic void load(input string path);
    int fd, line_number, status;
    string line, name;
    string words[$];
    real values[$];
    int seen[string];

    fd = $fopen(path, "r");
    require(fd != 0, path, "cannot open the parameter file");
    line_number = 0;
    while (!$feof(fd)) begin
      line = "";
      status = $fgets(line, fd);
      if (status == 0) break;
      line_number++;
      split(line, words);
      if (words.size() == 0 || words[0][0] == "#") continue;
      name = words[0];
      require(expected_count(name) > 0, path,
              $sformatf("line %0d: unknown name '%s'", line_number, name));
      require(!seen.exists(name), path,
              $sformatf("line %0d: '%s' repeated (first on line %0d)", line_number, name,
                        seen.exists(name) ? seen[name] : 0));
      seen[name] = line_number;
      require(words.size() - 1 == expected_count(name), path,
              $sformatf("line %0d: '%s' has %0d values, expected %0d", line_number, name,
                        words.size() - 1, expected_count(name)));
      if (name == "corner") begin
        corner = words[1];
        continue;
      end
      values.delete();
      for (int k = 1; k < words.size(); k++) begin
        require(is_number(words[k]), path,
                $sformatf("line %0d: '%s' value %0d is not a number: '%s'", line_number, name,
                          k, words[k]));
        values.push_back(words[k].atoreal());
      end
      store(name, values);
    end
    $fclose(fd);
    require(seen.size() == names.size(), path,
            $sformatf("%0d of %0d names given, missing: %s", seen.size(), names.size(),
                      missing(seen)));
    check_values(path);
  endfunction

  function automatic string missing(input int seen[string]);
    string text = "";
    foreach (names[k])
      if (!seen.exists(names[k])) text = {text, (text == "") ? "" : " ", names[k]};
    return text;
  endfunction

  function automatic void check_values(input string path);
    for (int k = 1; k < GRID_POINTS; k++) begin
      require(gm1_vid[k] > gm1_vid[k - 1], path, "gm1_vid is not ascending");
      require(gm1_i[k] > gm1_i[k - 1], path, "gm1_i does not rise with vid");
    end
    require(gm1_vid[0] < -0.1 && gm1_vid[GRID_POINTS - 1] > 0.1, path,
            "gm1_vid does not span -0.110 to +0.110 V");
    require(rz1_ohm > 0 && c1_f > 0 && rz2_ohm > 0 && c2_f > 0, path,
            "R_Z1, C1, R_Z2 and C2 must be positive");
    require(int2_gm_s > 0 && int2_imax_a > 0 && int2_tau_s >= 0 && int2_go_s >= 0, path,
            "int2_gm_s and int2_imax_a must be positive, int2_tau_s and int2_go_s not negative");
    require(int2_vlo_v < 0 && int2_vhi_v > 0, path, "int2 limits must lie either side of vref");
    require(comp_noise_vrms >= 0 && noise_chopped_v_rthz >= 0 && noise_unchopped_v_rthz >= 0 &&
            noise_flicker_corner_hz >= 0, path, "noise figures must not be negative");
    require(noise_gain_s > 0, path, "noise_gain_s must be positive");
  endfunction

  // unit gaussian by Box-Muller on the seeded $urandom stream
  function automatic real gauss();
    real u1, u2, radius;
    if (spare_ready) begin
      spare_ready = 1'b0;
      return spare;
    end
    u1 = (real'($urandom()) + 0.5) / 4294967296.0;
    u2 = (real'($urandom()) + 0.5) / 4294967296.0;
    radius = $sqrt(-2.0 * $ln(u1));
    spare = radius * $sin(6.283185307179586 * u2);
    spare_ready = 1'b1;
    return radius * $cos(6.283185307179586 * u2);
  endfunction

endpackage
