// Self-checking bench of the model's static decode and gains
`timescale 1ns / 1ps

module logic_tb;

  localparam real SMALL = 1e-6;
  localparam real LARGE = 0.1;
  localparam real DB_TOLERANCE = 0.01;
  localparam real DEG_TOLERANCE = 0.1;

  `include "harness.svh"

  real expected_db [4], expected_deg [4];
  int  checks = 0;
  int  failed = 0;

  realtime first_output = -1.0;
  realtime first_settled = -1.0;

  // turn-on watch
  always @(out_re, out_im)
    if (first_output < 0.0 && (out_re != 0.0 || out_im != 0.0)) first_output = $realtime;

  always @(posedge settled)
    if (first_settled < 0.0) first_settled = $realtime;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failed++;
      $display("FAIL at %.3f ns: %s", $realtime, what);
    end
  endtask

  function automatic real distance(input real a, input real b);
    return a > b ? a - b : b - a;
  endfunction

  task automatic read_expected(input string path);
    int file, number, level;
    int given [4];
    string line, text;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "logic_tb: cannot open expected gains %s", path);
    number = 0;
    given = '{0, 0, 0, 0};
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      number++;
      if (model.word_count(line) == 0) continue;
      text = model.word(line, 0);
      if (text[0] == "#") continue;
      if (model.word_count(line) != 3 || text.len() != 1 || text[0] < "0" || text[0] > "3"
          || !model.is_number(model.word(line, 1)) || !model.is_number(model.word(line, 2)))
        $fatal(1, "logic_tb: %s line %0d is not 'code gain_db phase_deg': %s",
               path, number, model.trimmed(line));
      level = text.atoi();
      if (given[level] != 0) $fatal(1, "logic_tb: %s line %0d: code %0d given again", path, number, level);
      given[level] = number;
      text = model.word(line, 1);
      expected_db[level] = text.atoreal();
      text = model.word(line, 2);
      expected_deg[level] = text.atoreal();
    end
    $fclose(file);
    for (int n = 0; n < 4; n++)
      if (given[n] == 0) $fatal(1, "logic_tb: %s has no gain for code %0d", path, n);
  endtask

  // pins, then the decode against its truth table
  task automatic apply(input logic enable, input int level);
    logic [3:0] want;
    logic high, low;

    {high, low} = level[1:0];
    en = enable;
    gain1 = high;
    gain0 = low;
    #1;
    want = enable ? {high & low, high, high | low, 1'b1} : 4'b0000;
    check(model.grp_on === want && model.grp_off === ~want && model.bias_en === enable,
          $sformatf("en=%b code %0d: grp_on=%b grp_off=%b bias_en=%b, want grp_on=%b",
                    enable, level, model.grp_on, model.grp_off, model.bias_en, want));
  endtask

  task automatic check_off(input string when);
    check(out_re == 0.0 && out_im == 0.0,
          $sformatf("%s: output %g, %g, want exactly 0", when, out_re, out_im));
    check(code === 2'd0 && active === 1'b0 && settled === 1'b0,
          $sformatf("%s: code=%b active=%b settled=%b, want 0", when, code, active, settled));
  endtask

  task automatic check_gain(input int level);
    real db, deg, error;

    vdd = model.vdd0;
    in_re = SMALL;
    in_im = 0.0;
    #1;
    check(active === 1'b1 && code === level[1:0] && settled === 1'b1,
          $sformatf("code %0d on: code=%b active=%b settled=%b", level, code, active, settled));
    db = 20.0 * $log10($sqrt(out_re * out_re + out_im * out_im) / SMALL);
    deg = $atan2(out_im, out_re) * 180.0 / 3.14159265358979323846;
    error = deg - expected_deg[level];
    while (error > 180.0) error -= 360.0;
    while (error < -180.0) error += 360.0;
    check(model.is_finite(db) && distance(db, expected_db[level]) <= DB_TOLERANCE,
          $sformatf("code %0d gain %.4f dB, expected %.4f dB", level, db, expected_db[level]));
    check(model.is_finite(error) && distance(error, 0.0) <= DEG_TOLERANCE,
          $sformatf("code %0d phase %.3f deg, expected %.3f deg", level, deg, expected_deg[level]));
  endtask

  initial begin : run
    string path;
    realtime rise, delay, tau, settle;

    {en, gain1, gain0, burst, tx, clk} = 6'b000000;

    if (!$value$plusargs("expected=%s", path)) $fatal(1, "logic_tb: no expected gains, give +expected=FILE");
    read_expected(path);
    wait (model.loaded);
    vdd = model.vdd0;
    delay = model.t_delay * 1e9;
    tau = model.tau * 1e9;
    settle = delay + tau * $ln(100.0);

    // disabled, every code, with an input present
    in_re = LARGE;
    for (int level = 0; level < 4; level++) begin
      apply(1'b0, level);
      check_off($sformatf("en low, code %0d", level));
    end

    // turn-on, gain and turn-off at each code
    for (int level = 0; level < 4; level++) begin
      apply(1'b0, level);
      in_re = SMALL;
      #10;
      first_output = -1.0;
      first_settled = -1.0;
      rise = $realtime;
      apply(1'b1, level);

      // apply took 1 ns; look 1 ps past the last allowed tick so that it has run
      #(settle + model.STEP + 0.001 - 1.0);
      check(first_output < 0.0 || first_output >= rise + delay,
            $sformatf("code %0d: output %.3f ns after en, before t_delay", level, first_output - rise));
      check(settled === 1'b1 && first_settled >= rise + settle - 1e-3,
            $sformatf("code %0d: settled=%b, first %.3f ns after en, want %.3f to %.3f ns", level,
                      settled, first_settled - rise, settle, settle + model.STEP));

      #(30.0 * tau);
      check_gain(level);

      en = 1'b0;
      #0.001;
      check_off($sformatf("code %0d, at en falling", level));
      #1;
      apply(1'b0, level);
    end

    // code changes while on
    apply(1'b1, 0);
    #(delay + 30.0 * tau);
    for (int level = 3; level >= 0; level--) begin
      apply(1'b1, level);
      check_gain(level);
    end
    en = 1'b0;
    #1;
    check_off("en low at the end");

    $display("checks %0d failed %0d", checks, failed);
    $finish(0);
  end

endmodule
