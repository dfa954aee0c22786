// Self-checking testbench of the bgr_ref model at tt.
module bgr_ref_tb;
  timeunit 1ns;
  timeprecision 1ps;

  localparam real VDD_NOMINAL = 3.3;
  localparam int RAMP_NS = 10_000;
  localparam int POWER_UP_NS = 40_000;
  localparam int SETTLE_NS = 2_000;
  localparam real STARTUP_MAX_NS = 20_000.0;
  localparam real TYPICAL_LOW = 0.8865;
  localparam real TYPICAL_HIGH = 0.9135;
  localparam real CORNER_LOW = 0.8325;
  localparam real CORNER_HIGH = 0.9675;
  localparam real STEP_MIN = 0.001;
  localparam real STEP_MAX = 0.009;
  localparam real SPAN_MIN = 0.06;

  real vdd;
  real temp_c;
  logic [3:0] trim;
  real vref;
  bit passed;

  bgr_ref dut (
    .vdd(vdd),
    .trim(trim),
    .temp_c(temp_c),
    .vref(vref)
  );

  function automatic bit is_finite(input real value);
    return (($realtobits(value) >> 52) & 64'h7ff) != 64'h7ff;
  endfunction

  // one model step, then the checks every sample gets
  task automatic sample();
    #1;
    if (!is_finite(vref))
      $fatal(1, "bgr_ref_tb: vref is not a number at %.1f ns (vdd %.3f V, %.1f C, code %0d)",
             $realtime, vdd, temp_c, trim);
  endtask

  task automatic settle();
    repeat (SETTLE_NS) sample();
  endtask

  // POWER-UP
  task automatic check_power_up();
    real trace [POWER_UP_NS];
    real final_v;
    real start_up_ns;
    int last_outside;

    temp_c = 27.0;
    trim = 4'd8;
    for (int step = 0; step < POWER_UP_NS; step++) begin
      vdd = step < RAMP_NS ? VDD_NOMINAL * (step + 0.5) / RAMP_NS : VDD_NOMINAL;
      sample();
      trace[step] = vref;
      if (vdd < dut.vdd_on_v && vref != 0.0)
        $fatal(1, "bgr_ref_tb: vref %.6f V at vdd %.4f V, below vdd_on_v %.3f V", vref, vdd,
               dut.vdd_on_v);
    end

    final_v = trace[POWER_UP_NS - 1];
    if (final_v < TYPICAL_LOW || final_v > TYPICAL_HIGH)
      $fatal(1, "bgr_ref_tb: vref %.6f V after power-up, outside %.4f to %.4f V", final_v,
             TYPICAL_LOW, TYPICAL_HIGH);
    last_outside = -1;
    for (int step = 0; step < POWER_UP_NS; step++)
      if (trace[step] < 0.99 * final_v || trace[step] > 1.01 * final_v) last_outside = step;

    // trace[step] comes from the model step at step + 1 ns
    start_up_ns = last_outside + 2.0;
    if (start_up_ns > STARTUP_MAX_NS)
      $fatal(1, "bgr_ref_tb: start-up took %.3f us, limit %.1f us", start_up_ns / 1e3,
             STARTUP_MAX_NS / 1e3);
    $display("bgr_ref_tb: start-up %.3f us, vref %.6f V", start_up_ns / 1e3, final_v);
  endtask

  // TRIM CODES
  task automatic check_codes();
    real code_v [16];
    real rise;

    temp_c = 27.0;
    vdd = VDD_NOMINAL;
    for (int code = 0; code < 16; code++) begin
      trim = 4'(code);
      settle();
      code_v[code] = vref;
    end

    for (int code = 1; code < 16; code++) begin
      rise = code_v[code] / code_v[code - 1] - 1.0;
      if (rise < STEP_MIN || rise > STEP_MAX)
        $fatal(1, "bgr_ref_tb: step from code %0d to %0d is %.3f%%, outside %.1f to %.1f%%",
               code - 1, code, 100.0 * rise, 100.0 * STEP_MIN, 100.0 * STEP_MAX);
    end
    if (code_v[0] > (1.0 - SPAN_MIN) * code_v[8])
      $fatal(1, "bgr_ref_tb: code 0 only %.2f%% below code 8",
             100.0 * (1.0 - code_v[0] / code_v[8]));
    if (code_v[15] < (1.0 + SPAN_MIN) * code_v[8])
      $fatal(1, "bgr_ref_tb: code 15 only %.2f%% above code 8",
             100.0 * (code_v[15] / code_v[8] - 1.0));
    $display("bgr_ref_tb: codes 0, 8 and 15 give %.6f, %.6f and %.6f V", code_v[0], code_v[8],
             code_v[15]);
  endtask

  // SUPPLY AND TEMPERATURE LIMITS
  task automatic check_limits();
    real supplies [2] = '{2.7, 3.6};
    real temperatures [3] = '{-40.0, 27.0, 125.0};

    trim = 4'd8;
    foreach (supplies[supply])
      foreach (temperatures[temperature]) begin
        vdd = supplies[supply];
        temp_c = temperatures[temperature];
        settle();
        if (vref < CORNER_LOW || vref > CORNER_HIGH)
          $fatal(1, "bgr_ref_tb: vref %.6f V at %.1f V, %.0f C, outside %.4f to %.4f V", vref, vdd,
                 temp_c, CORNER_LOW, CORNER_HIGH);
      end
  endtask

  initial begin
    vdd = 0.0;
    temp_c = 27.0;
    trim = 4'd8;

    // Drive between model steps, which fall on whole nanoseconds, so that no sample races one.
    #0.5;
    check_power_up();
    check_codes();
    check_limits();
    passed = 1'b1;
    $finish(0);
  end

  // Print the verdict from the final block, to come after the $finish line of Verilator.
  final if (passed) $display("bgr_ref_tb: pass");
endmodule
