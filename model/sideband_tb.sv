// Supply-tone sidebands of the model against tone frequency, at 0 dBm out and code 3
`timescale 1ns / 1fs

module sideband_tb;

  localparam real PI = 3.14159265358979323846;
  localparam real TONE = 10e-3;
  localparam real TARGET = 0.4472135955;  // peak volts across 100 Ohm at 0 dBm
  localparam real WINDOW = 300e-9;
  localparam int SAMPLES = 1024;
  localparam int TONES = 10;

  `include "harness.svh"

  // 100 kHz to 100 MHz in steps of 1, 2, 5
  function automatic real frequency(input int index);
    real steps [3];
    steps[0] = 1.0;
    steps[1] = 2.0;
    steps[2] = 5.0;
    return 100e3 * (10.0 ** (index / 3)) * steps[index % 3];
  endfunction

  // whole tone periods in 300 ns, as on the supply-tone bench, or one period
  function automatic int periods(input real tone);
    int count;
    count = $rtoi(WINDOW * tone + 1e-6);
    return count < 1 ? 1 : count;
  endfunction

  function automatic real magnitude(input real re, input real im);
    return $sqrt(re * re + im * im);
  endfunction

  initial begin : run
    real carrier_re, carrier_im, lower_re, lower_im, upper_re, upper_im;
    real step, angle, carrier;

    {en, gain1, gain0, burst, tx, clk} = 6'b011000;
    wait (model.loaded);
    vdd = model.vdd0;
    en = 1'b1;
    wait (settled === 1'b1);
    wait (model.g_on == 1.0);

    // input for 0 dBm out, through the compression
    in_re = 1e-3;
    #1;
    repeat (4) begin
      in_re = in_re * TARGET / magnitude(out_re, out_im);
      #1;
    end
    $display("pout_dbm %.6f", 10.0 * $log10(magnitude(out_re, out_im) ** 2 / 200.0 / 1e-3));

    // For each frequency the tone starts at zero phase on a settled supply, as
    // on the supply-tone bench, and one DFT runs over its whole periods.
    for (int tone = 0; tone < TONES; tone++) begin
      vdd = model.vdd0;
      #1;
      wait (model.supply_settled == 1'b1);
      step = 1e9 / (frequency(tone) * SAMPLES);
      carrier_re = 0.0;
      carrier_im = 0.0;
      lower_re = 0.0;
      lower_im = 0.0;
      upper_re = 0.0;
      upper_im = 0.0;
      for (int sample = 0; sample < periods(frequency(tone)) * SAMPLES; sample++) begin
        angle = 2.0 * PI * sample / SAMPLES;
        vdd = model.vdd0 + TONE * $sin(angle);

        // Read after #0, once the model has taken this vdd and any tick of its
        // own at this time, so the read does not race the tick.
        #0;
        carrier_re += out_re;
        carrier_im += out_im;
        upper_re += out_re * $cos(angle) + out_im * $sin(angle);
        upper_im += out_im * $cos(angle) - out_re * $sin(angle);
        lower_re += out_re * $cos(angle) - out_im * $sin(angle);
        lower_im += out_im * $cos(angle) + out_re * $sin(angle);
        #(step);
      end
      carrier = magnitude(carrier_re, carrier_im);
      if (!(carrier > 0.0)) $fatal(1, "sideband_tb: no carrier at %g Hz", frequency(tone));
      $display("sideband %.6e %.6f %.6f", frequency(tone),
               20.0 * $log10(magnitude(lower_re, lower_im) / carrier),
               20.0 * $log10(magnitude(upper_re, upper_im) / carrier));
    end
    vdd = model.vdd0;
    $finish(0);
  end

endmodule
