// Probe of the model in static mode for the parameter fit
`timescale 1ns / 1ps

module probe_tb;

  localparam real SMALL = 1e-6;
  localparam realtime LIMIT = 10_000_000.0;

  `include "harness.svh"

  task automatic apply(input int level, input real supply, input real amplitude);
    {gain1, gain0} = level[1:0];
    vdd = supply;
    in_re = amplitude;
    in_im = 0.0;
    #1;

    // The points are static, so the supply sections settle on the new vdd first.
    wait (model.supply_settled == 1'b1);
    if (active !== 1'b1 || code !== level[1:0])
      $fatal(1, "probe: code %0d not active (active=%b code=%b grp_on=%b)", level, active, code, model.grp_on);
    if (!model.is_finite(out_re) || !model.is_finite(out_im))
      $fatal(1, "probe: output not finite at code %0d, %g V, vdd %g V", level, amplitude, supply);
  endtask

  initial begin : watchdog
    #(LIMIT);
    $fatal(1, "probe: not done after %.0f ns", $realtime);
  end

  initial begin : run
    string path, line, text;
    int file, number, level;
    real amplitude, supply, rise, phase;

    {en, gain1, gain0, burst, tx, clk} = 6'b000000;

    if (!$value$plusargs("points=%s", path)) $fatal(1, "probe: no points file, give +points=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "probe: cannot open points file %s", path);
    wait (model.loaded);
    vdd = model.vdd0;

    // turn-on
    #10;
    if (out_re != 0.0 || out_im != 0.0 || settled !== 1'b0)
      $fatal(1, "probe: output or settled while disabled");
    {gain1, gain0} = 2'b11;
    in_re = SMALL;
    en = 1'b1;
    rise = $realtime;
    wait (settled === 1'b1);
    $display("turn_on %.9e", ($realtime - rise) * 1e-9);
    wait (model.g_on == 1.0);

    // small-signal gain per code
    for (level = 0; level < 4; level++) begin
      apply(level, model.vdd0, SMALL);
      phase = $atan2(out_im, out_re) * 180.0 / 3.14159265358979323846;
      $display("gain %0d %.9e %.9e", level,
               20.0 * $log10($sqrt(out_re * out_re + out_im * out_im) / SMALL), phase);
    end

    // requested points, as code, amplitude and vdd
    number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      number++;
      if (model.word_count(line) == 0) continue;
      text = model.word(line, 0);
      if (text[0] == "#") continue;
      if (model.word_count(line) != 3 || text.len() != 1 || text[0] < "0" || text[0] > "3"
          || !model.is_number(model.word(line, 1)) || !model.is_number(model.word(line, 2)))
        $fatal(1, "probe: %s line %0d is not 'code amplitude vdd': %s", path, number, model.trimmed(line));
      level = text.atoi();
      text = model.word(line, 1);
      amplitude = text.atoreal();
      text = model.word(line, 2);
      supply = text.atoreal();
      apply(level, supply, amplitude);
      $display("point %0d %.9e %.9e %.9e %.9e", level, amplitude, supply, out_re, out_im);
    end
    $fclose(file);
    $finish(0);
  end

endmodule
