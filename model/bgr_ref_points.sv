// Testbench that steps the bgr_ref model through a list of points and writes vref at each.
module bgr_ref_points;
  timeunit 1ns;
  timeprecision 1ps;

  localparam int POINT_NS = 20_000;
  localparam int MARGIN_NS = 1_000;

  real vdd;
  real temp_c;
  logic [3:0] trim;
  real vref;

  real point_temp_c [$];
  int point_code [$];
  real point_vdd [$];

  bgr_ref dut (
    .vdd(vdd),
    .trim(trim),
    .temp_c(temp_c),
    .vref(vref)
  );

  // POINTS FILE
  task automatic load_points(input string path);
    int file;
    int line_number;
    string line;
    string temp_text;
    string code_text;
    string vdd_text;
    real code_value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "bgr_ref_points: %s: cannot open the points file", path);
    line_number = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;
      temp_text = dut.word(line, 0);
      code_text = dut.word(line, 1);
      vdd_text = dut.word(line, 2);
      if (temp_text == "") continue;
      if (vdd_text == "" || dut.word(line, 3) != "")
        $fatal(1, "bgr_ref_points: %s:%0d: expected temp_c code vdd", path, line_number);
      if (!dut.is_number(temp_text) || !dut.is_number(code_text) || !dut.is_number(vdd_text))
        $fatal(1, "bgr_ref_points: %s:%0d: temp_c, code and vdd must be numbers", path,
               line_number);
      code_value = code_text.atoreal();
      if (code_value < 0.0 || code_value > 15.0 || code_value != $floor(code_value))
        $fatal(1, "bgr_ref_points: %s:%0d: code %s is not a whole number from 0 to 15", path,
               line_number, code_text);
      point_temp_c.push_back(temp_text.atoreal());
      point_code.push_back($rtoi(code_value));
      point_vdd.push_back(vdd_text.atoreal());
    end
    $fclose(file);
    if (point_vdd.size() == 0) $fatal(1, "bgr_ref_points: %s: no points", path);
  endtask

  task automatic apply(input int index);
    temp_c = point_temp_c[index];
    trim = 4'(point_code[index]);
    vdd = point_vdd[index];
  endtask

  // RUN
  initial begin
    string points_path;
    string out_path;
    int out;
    int power_up_ns;

    if (!$value$plusargs("points=%s", points_path)) $fatal(1, "bgr_ref_points: no +points=PATH");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "bgr_ref_points: no +out=PATH");
    load_points(points_path);
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "bgr_ref_points: %s: cannot write", out_path);

    // power up once at the first point
    apply(0);
    #0.5;
    power_up_ns = $rtoi($ceil((dut.t_start_s + 20.0 * dut.tau_s) * 1e9)) + MARGIN_NS;
    repeat (power_up_ns) #1;

    for (int index = 0; index < point_vdd.size(); index++) begin
      apply(index);
      #(POINT_NS);
      $fdisplay(out, "%.6f %0d %.6f %.9f", temp_c, point_code[index], vdd, vref);
    end
    $fclose(out);
    $display("bgr_ref_points: %0d points written to %s", point_vdd.size(), out_path);
    $finish(0);
  end
endmodule
