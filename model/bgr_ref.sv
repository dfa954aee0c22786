// Real-number model of the buffered 0.900 V bandgap reference.
module bgr_ref #(
  parameter string PARAMS = "bgr_ref.params"
) (
  input  real        vdd,
  input  logic [3:0] trim,
  input  real        temp_c,
  output real        vref
);
  timeunit 1ns;
  timeprecision 1ps;

  // CONSTANTS
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE = 1.602176634e-19;
  localparam real ZERO_CELSIUS = 273.15;
  localparam real T_COLD = 233.15;
  localparam real T_ROOM = 300.15;
  localparam real T_HOT = 398.15;
  localparam real PI = 3.14159265358979;
  localparam real STEP_S = 1e-9;         // one pass of the step loop, #1 below
  localparam real SETTLE_BAND = 0.01;

  localparam real Q1_UNITS = 3.0;
  localparam real Q2_UNITS = 24.0;
  localparam real R1_UNITS = 7.25;                 // 7 in series, 4 in parallel
  localparam real RD_UNITS = 199.983333;
  localparam real R2_UNITS = 35.0;
  localparam real R3_UNITS = 30.2;                 // 30 in series, 5 in parallel
  localparam real RG_UNITS = R1_UNITS * RD_UNITS / (R1_UNITS + RD_UNITS);
  localparam int LOOP_STEPS = 20;
  localparam int PARAM_COUNT = 26;
  localparam real LOW_CURRENT_RATIO = 8.0;  // vbe_low_* are taken at vbe_i_a / 8

  // units of RD from Q2's end to each tap, as spice/gen_units.py builds them
  function automatic real tap_units(input int code);
    case (code)
      0: return 182.150000;
      1: return 178.816667;
      2: return 175.566667;
      3: return 172.400000;
      4: return 169.400000;
      5: return 166.400000;
      6: return 163.566667;
      7: return 160.733333;
      8: return 157.983333;
      9: return 155.150000;
      10: return 152.316667;
      11: return 149.566667;
      12: return 146.900000;
      13: return 144.316667;
      14: return 141.783333;
      default: return 139.333333;
    endcase
  endfunction

  // PARAMETERS FROM THE FILE
  real corner_vdd_v;
  real vbe_i_a;
  real vbe_cold_v;
  real vbe_room_v;
  real vbe_hot_v;
  real vbe_low_cold_v;
  real vbe_low_room_v;
  real vbe_low_hot_v;
  real r_cold_ohm;
  real r_room_ohm;
  real r_hot_ohm;
  real vos_ota_cold_v;
  real vos_ota_room_v;
  real vos_ota_hot_v;
  real vos_buf_cold_v;
  real vos_buf_room_v;
  real vos_buf_hot_v;
  real ib_bias_cold_a;
  real ib_bias_room_a;
  real ib_bias_hot_a;
  real mirror_ratio;
  real line_v_per_v;
  real vdd_on_v;
  real t_start_s;
  real ugf_hz;
  real pm_deg;

  function automatic string param_name(input int index);
    case (index)
      0: return "corner_vdd_v";
      1: return "vbe_i_a";
      2: return "vbe_cold_v";
      3: return "vbe_room_v";
      4: return "vbe_hot_v";
      5: return "vbe_low_cold_v";
      6: return "vbe_low_room_v";
      7: return "vbe_low_hot_v";
      8: return "r_cold_ohm";
      9: return "r_room_ohm";
      10: return "r_hot_ohm";
      11: return "vos_ota_cold_v";
      12: return "vos_ota_room_v";
      13: return "vos_ota_hot_v";
      14: return "vos_buf_cold_v";
      15: return "vos_buf_room_v";
      16: return "vos_buf_hot_v";
      17: return "ib_bias_cold_a";
      18: return "ib_bias_room_a";
      19: return "ib_bias_hot_a";
      20: return "mirror_ratio";
      21: return "line_v_per_v";
      22: return "vdd_on_v";
      23: return "t_start_s";
      24: return "ugf_hz";
      25: return "pm_deg";
      default: return "";
    endcase
  endfunction

  // DERIVED AT TIME 0
  real gap_v;                            // VG
  real eta;
  real zeta;
  real natural_rad_s;                    // wn
  real substep_s;
  int substeps;
  real tau_s;                            // slowest time constant of the buffer
  real t_settle_s;
  real t_hold_s;
  int hold_steps;

  // STATE
  bit powered;
  int steps_on;
  real position_v;
  real slope_v_per_s;
  real cached_temp_c;
  int cached_code;
  real cached_settled_v;

  // TEXT PARSING
  function automatic bit is_space(input byte character);
    return character == " " || character == "\t" || character == "\n" || character == 8'h0d;
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // one word of a line, empty past the last word or after #
  function automatic string word(input string line, input int index);
    int count;
    int start;
    bit boundary;
    count = 0;
    start = -1;
    for (int position = 0; position <= line.len(); position++) begin
      if (position == line.len()) boundary = 1'b1;
      else boundary = is_space(line[position]) || line[position] == "#";
      if (boundary && start >= 0) begin
        if (count == index) return line.substr(start, position - 1);
        count++;
        start = -1;
      end else if (!boundary && start < 0) begin
        start = position;
      end
      if (position < line.len() && line[position] == "#") break;
    end
    return "";
  endfunction

  // decimal number with optional sign, fraction and exponent
  function automatic bit is_number(input string text);
    int position = 0;
    int digits = 0;
    int exponent_digits = 0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-"))
      position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 1'b0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-"))
        position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 1'b0;
    end
    return position == text.len();
  endfunction

  // PARAMETER FILE
  task automatic load_params(input string path);
    int file;
    int line_number = 0;
    int index;
    string line;
    string name;
    string text;
    real values [PARAM_COUNT];
    bit seen [PARAM_COUNT];

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "bgr_ref: %s: cannot open the parameter file", path);
    for (int slot = 0; slot < PARAM_COUNT; slot++) seen[slot] = 1'b0;

    while ($fgets(line, file) != 0) begin
      line_number++;
      name = word(line, 0);
      text = word(line, 1);
      if (name == "") continue;
      if (text == "") $fatal(1, "bgr_ref: %s:%0d: %s has no value", path, line_number, name);
      if (word(line, 2) != "")
        $fatal(1, "bgr_ref: %s:%0d: more than one value for %s", path, line_number, name);
      index = -1;
      for (int slot = 0; slot < PARAM_COUNT; slot++)
        if (param_name(slot) == name) index = slot;
      if (index < 0) $fatal(1, "bgr_ref: %s:%0d: unknown name %s", path, line_number, name);
      if (seen[index]) $fatal(1, "bgr_ref: %s:%0d: %s given twice", path, line_number, name);
      if (!is_number(text))
        $fatal(1, "bgr_ref: %s:%0d: value of %s is not a number: %s", path, line_number, name,
               text);
      values[index] = text.atoreal();
      seen[index] = 1'b1;
    end
    $fclose(file);

    for (int slot = 0; slot < PARAM_COUNT; slot++)
      if (!seen[slot]) $fatal(1, "bgr_ref: %s: no value for %s", path, param_name(slot));

    corner_vdd_v = values[0];
    vbe_i_a = values[1];
    vbe_cold_v = values[2];
    vbe_room_v = values[3];
    vbe_hot_v = values[4];
    vbe_low_cold_v = values[5];
    vbe_low_room_v = values[6];
    vbe_low_hot_v = values[7];
    r_cold_ohm = values[8];
    r_room_ohm = values[9];
    r_hot_ohm = values[10];
    vos_ota_cold_v = values[11];
    vos_ota_room_v = values[12];
    vos_ota_hot_v = values[13];
    vos_buf_cold_v = values[14];
    vos_buf_room_v = values[15];
    vos_buf_hot_v = values[16];
    ib_bias_cold_a = values[17];
    ib_bias_room_a = values[18];
    ib_bias_hot_a = values[19];
    mirror_ratio = values[20];
    line_v_per_v = values[21];
    vdd_on_v = values[22];
    t_start_s = values[23];
    ugf_hz = values[24];
    pm_deg = values[25];

    // ranges the equations need
    if (vbe_i_a <= 0.0 || r_cold_ohm <= 0.0 || r_room_ohm <= 0.0 || r_hot_ohm <= 0.0)
      $fatal(1, "bgr_ref: %s: vbe_i_a and the resistances must be positive", path);
    if (vbe_low_cold_v >= vbe_cold_v || vbe_low_room_v >= vbe_room_v || vbe_low_hot_v >= vbe_hot_v)
      $fatal(1, "bgr_ref: %s: each vbe_low value must lie below its vbe value", path);
    if (mirror_ratio <= 0.0) $fatal(1, "bgr_ref: %s: mirror_ratio must be positive", path);
    if (ugf_hz <= 0.0) $fatal(1, "bgr_ref: %s: ugf_hz must be positive", path);
    if (pm_deg <= 0.0 || pm_deg >= 90.0)
      $fatal(1, "bgr_ref: %s: pm_deg must lie between 0 and 90", path);
    if (t_start_s < 0.0) $fatal(1, "bgr_ref: %s: t_start_s must not be negative", path);
  endtask

  // DEVICES
  function automatic real thermal_voltage(input real kelvin);
    return BOLTZMANN * kelvin / CHARGE;
  endfunction

  // quadratic through the values at -40, 27 and 125 C
  function automatic real through_three(input real at_cold, input real at_room, input real at_hot,
                                        input real kelvin);
    real cold = (kelvin - T_ROOM) * (kelvin - T_HOT) / ((T_COLD - T_ROOM) * (T_COLD - T_HOT));
    real room = (kelvin - T_COLD) * (kelvin - T_HOT) / ((T_ROOM - T_COLD) * (T_ROOM - T_HOT));
    real hot = (kelvin - T_COLD) * (kelvin - T_ROOM) / ((T_HOT - T_COLD) * (T_HOT - T_ROOM));
    return at_cold * cold + at_room * room + at_hot * hot;
  endfunction

  // one rppd unit
  function automatic real unit_resistance(input real kelvin);
    return through_three(r_cold_ohm, r_room_ohm, r_hot_ohm, kelvin);
  endfunction

  // the loop holds the selected tap this far above va
  function automatic real ota_offset(input real kelvin);
    return through_three(vos_ota_cold_v, vos_ota_room_v, vos_ota_hot_v, kelvin);
  endfunction

  // base current of the four bias npn, which hang on va beside Q1
  function automatic real bias_base_current(input real kelvin);
    return through_three(ib_bias_cold_a, ib_bias_room_a, ib_bias_hot_a, kelvin);
  endfunction

  function automatic real buffer_offset(input real kelvin);
    return through_three(vos_buf_cold_v, vos_buf_room_v, vos_buf_hot_v, kelvin);
  endfunction

  // one npn13G2 unit
  function automatic real vbe(input real current_a, input real kelvin);
    return gap_v - (gap_v - vbe_room_v) * kelvin / T_ROOM -
           eta * thermal_voltage(kelvin) * $ln(kelvin / T_ROOM) +
           ideality(kelvin) * thermal_voltage(kelvin) * $ln(current_a / vbe_i_a);
  endfunction

  // NF over the decade below vbe_i_a, where Q2's units sit
  function automatic real ideality(input real kelvin);
    real ln_ratio = $ln(LOW_CURRENT_RATIO);
    return through_three((vbe_cold_v - vbe_low_cold_v) / (thermal_voltage(T_COLD) * ln_ratio),
                         (vbe_room_v - vbe_low_room_v) / (thermal_voltage(T_ROOM) * ln_ratio),
                         (vbe_hot_v - vbe_low_hot_v) / (thermal_voltage(T_HOT) * ln_ratio), kelvin);
  endfunction

  // VG and ETA through the cold and hot points
  task automatic fit_vbe();
    real cold_gap, cold_eta, cold_rest;
    real hot_gap, hot_eta, hot_rest;
    real determinant;
    cold_gap = 1.0 - T_COLD / T_ROOM;
    cold_eta = -thermal_voltage(T_COLD) * $ln(T_COLD / T_ROOM);
    cold_rest = vbe_cold_v - vbe_room_v * T_COLD / T_ROOM;
    hot_gap = 1.0 - T_HOT / T_ROOM;
    hot_eta = -thermal_voltage(T_HOT) * $ln(T_HOT / T_ROOM);
    hot_rest = vbe_hot_v - vbe_room_v * T_HOT / T_ROOM;
    determinant = cold_gap * hot_eta - hot_gap * cold_eta;
    gap_v = (cold_rest * hot_eta - hot_rest * cold_eta) / determinant;
    eta = (cold_gap * hot_rest - hot_gap * cold_rest) / determinant;
  endtask

  // CORE
  // mirror current I with the loop balanced
  function automatic real core_current(input int code, input real kelvin);
    real unit_ohm = unit_resistance(kelvin);
    real r2_ohm = R2_UNITS * unit_ohm;
    real rg_ohm = RG_UNITS * unit_ohm;
    real tap = tap_units(code) / RD_UNITS;
    real offset_v = ota_offset(kelvin);
    real base_a = bias_base_current(kelvin);
    real q1_a;
    real q2_a;
    real delta_vbe;
    q2_a = ideality(kelvin) * thermal_voltage(kelvin) * $ln(Q2_UNITS / Q1_UNITS) / (rg_ohm * tap);
    q1_a = q2_a;
    for (int step = 0; step < LOOP_STEPS; step++) begin
      q1_a = q2_a * (1.0 + rg_ohm * (1.0 - tap) / r2_ohm) + offset_v / r2_ohm - base_a;
      delta_vbe = ideality(kelvin) * thermal_voltage(kelvin) *
                  $ln(Q2_UNITS / Q1_UNITS * q1_a / q2_a);
      q2_a = (delta_vbe + offset_v) / (rg_ohm * tap);
    end
    return q1_a + vbe(q1_a / Q1_UNITS, kelvin) / r2_ohm + base_a;
  endfunction

  // buffer output at corner_vdd_v
  function automatic real settled_v(input int code, input real celsius);
    real kelvin = celsius + ZERO_CELSIUS;
    return mirror_ratio * core_current(code, kelvin) * R3_UNITS * unit_resistance(kelvin) +
           buffer_offset(kelvin);
  endfunction

  // BUFFER
  function automatic real margin_deg(input real damping);
    real crossover = $sqrt($sqrt(1.0 + 4.0 * damping ** 4) - 2.0 * damping ** 2);
    return $atan(2.0 * damping / crossover) * 180.0 / PI;
  endfunction

  function automatic real zeta_from_margin(input real margin);
    real low = 1e-3;
    real high = 100.0;
    for (int step = 0; step < 60; step++)
      if (margin_deg((low + high) / 2.0) < margin) low = (low + high) / 2.0;
      else high = (low + high) / 2.0;
    return (low + high) / 2.0;
  endfunction

  // symplectic Euler over one step
  task automatic integrate(input real target);
    for (int step = 0; step < substeps; step++) begin
      slope_v_per_s += substep_s * (natural_rad_s ** 2 * (target - position_v) -
                                    2.0 * zeta * natural_rad_s * slope_v_per_s);
      position_v += substep_s * slope_v_per_s;
    end
  endtask

  // 1% settling of a unit step, in whole steps
  task automatic measure_settling();
    int step_count;
    int last_outside;
    step_count = $rtoi(40.0 * tau_s / STEP_S) + 10;
    last_outside = 0;
    position_v = 0.0;
    slope_v_per_s = 0.0;
    for (int step = 1; step <= step_count; step++) begin
      integrate(1.0);
      if (position_v < 1.0 - SETTLE_BAND || position_v > 1.0 + SETTLE_BAND) last_outside = step;
    end
    t_settle_s = last_outside * STEP_S;
  endtask

  task automatic set_up_buffer();
    real stability_limit;
    zeta = zeta_from_margin(pm_deg);
    natural_rad_s = 2.0 * PI * ugf_hz / $sqrt($sqrt(1.0 + 4.0 * zeta ** 4) - 2.0 * zeta ** 2);
    if (zeta < 1.0) tau_s = 1.0 / (zeta * natural_rad_s);
    else tau_s = 1.0 / (natural_rad_s * (zeta - $sqrt(zeta ** 2 - 1.0)));

    // Symplectic Euler is stable for wn h < 2 sqrt(1 + zeta^2) - 2 zeta. Substeps of a fiftieth
    // of that keep the overshoot within a tenth of the continuous loop's.
    stability_limit = 2.0 * $sqrt(1.0 + zeta ** 2) - 2.0 * zeta;
    substeps = $rtoi($ceil(natural_rad_s * STEP_S / (0.02 * stability_limit)));
    if (substeps < 1) substeps = 1;
    substep_s = STEP_S / substeps;

    measure_settling();
    t_hold_s = t_start_s > t_settle_s ? t_start_s - t_settle_s : 0.0;
    hold_steps = $rtoi(t_hold_s / STEP_S + 0.5);
  endtask

  // OUTPUT
  function automatic real dc_output_v(input real settled);
    return settled + line_v_per_v * (vdd - corner_vdd_v);
  endfunction

  task automatic advance();
    real target;
    if (!$isunknown(trim) && (int'(trim) != cached_code || temp_c != cached_temp_c)) begin
      cached_code = int'(trim);
      cached_temp_c = temp_c;
      cached_settled_v = settled_v(cached_code, cached_temp_c);
    end
    target = dc_output_v(cached_settled_v);

    if (vdd < vdd_on_v) begin
      powered = 1'b0;
      position_v = 0.0;
      slope_v_per_s = 0.0;
    end else if (!powered) begin
      powered = 1'b1;
      steps_on = 0;
    end

    if (powered && steps_on < hold_steps) steps_on++;
    else if (powered) integrate(target);

    vref = $isunknown(trim) ? $bitstoreal(64'h7ff8_0000_0000_0000) : position_v;
  endtask

  // TIME 0
  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) path = PARAMS;
    load_params(path);
    fit_vbe();
    set_up_buffer();
    powered = 1'b0;
    position_v = 0.0;
    slope_v_per_s = 0.0;
    cached_code = 0;
    cached_temp_c = 27.0;
    cached_settled_v = settled_v(cached_code, cached_temp_c);
    vref = 0.0;
  end

  always begin
    #1;
    advance();
  end
endmodule
