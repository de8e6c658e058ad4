// A burst of the model at one gain code, with the gain's rise, settling and fall
`timescale 1ns / 1ps

module burst_tb;

  localparam real SMALL = 1e-6;
  localparam realtime HALF_PERIOD = 31.25;
  localparam real BAND_DB = 0.5;
  localparam real OFF_DB = 40.0;

  `include "harness.svh"

  realtime en_time, tx_time, off_time, stop_time;
  realtime ready_time = -1.0;
  real     offsets [$];

  // gain record
  // Several deltas can move the output within one time step, so we keep only
  // the last value of each step. A glitch of zero width is no crossing.
  realtime event_times [$];
  real     event_gains [$];

  always @(out_re, out_im) begin : record
    real gain;
    gain = $sqrt(out_re * out_re + out_im * out_im) / SMALL;
    if (event_times.size() > 0 && event_times[event_times.size() - 1] == $realtime) begin
      event_gains[event_gains.size() - 1] = gain;
    end else begin
      event_times.push_back($realtime);
      event_gains.push_back(gain);
    end
  end

  always @(posedge ready)
    if (ready_time < 0.0 && en === 1'b1) ready_time = $realtime;

  // 16 MHz, first rising edge at 31.25 ns
  initial begin : clock
    clk = 1'b0;
    forever #(HALF_PERIOD) clk = ~clk;
  end

  function automatic real gain_at(input realtime when);
    real gain = 0.0;
    for (int i = 0; i < event_times.size() && event_times[i] <= when; i++) gain = event_gains[i];
    return gain;
  endfunction

  // the gain just before a time, leaving out what happens at it
  function automatic real gain_before(input realtime when);
    real gain = 0.0;
    for (int i = 0; i < event_times.size() && event_times[i] < when; i++) gain = event_gains[i];
    return gain;
  endfunction

  task automatic time_argument(input string name, output realtime value);
    string text;
    if (!$value$plusargs({name, "=%s"}, text))
      $fatal(1, "burst_tb: no %s, give +%s=T in ns", name, name);
    if (!model.is_number(text)) $fatal(1, "burst_tb: +%s=%s is not a number", name, text);
    value = text.atoreal();
  endtask

  task automatic read_offsets(input string path);
    int file, number;
    string line, text;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "burst_tb: cannot open sample times %s", path);
    number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      number++;
      if (model.word_count(line) == 0) continue;
      text = model.word(line, 0);
      if (text[0] == "#") continue;
      if (model.word_count(line) != 1 || !model.is_number(text))
        $fatal(1, "burst_tb: %s line %0d is not a time in ns: %s", path, number, model.trimmed(line));
      offsets.push_back(text.atoreal());
    end
    $fclose(file);
  endtask

  function automatic bit in_band(input real gain, input real final_gain);
    return gain >= final_gain * 10.0 ** (-BAND_DB / 20.0) && gain <= final_gain * 10.0 ** (BAND_DB / 20.0);
  endfunction

  // first time from start, up to but not at limit, at which the gain is at
  // least (rising) or at most (falling) the level
  function automatic realtime crossing(input realtime start, input realtime limit, input real level,
                                       input bit rising);
    real gain;
    gain = gain_at(start);
    if (rising ? gain >= level : gain <= level) return start;
    for (int i = 0; i < event_times.size(); i++)
      if (event_times[i] > start && event_times[i] < limit
          && (rising ? event_gains[i] >= level : event_gains[i] <= level))
        return event_times[i];
    return -1.0;
  endfunction

  task automatic report;
    real     final_gain;
    realtime entered, rise10, rise90, fall;
    bit      in_range;

    if (ready_time < 0.0) $fatal(1, "burst_tb: ready never rose after en");
    $display("ready_ns %.3f", ready_time - en_time);

    foreach (offsets[i]) begin
      if (tx_time + offsets[i] < 0.0 || tx_time + offsets[i] > stop_time)
        $fatal(1, "burst_tb: sample time %g ns after tx is outside the run", offsets[i]);
      $display("sample %.6f %.9e", offsets[i], gain_at(tx_time + offsets[i]));
    end

    final_gain = gain_before(off_time);
    if (!(final_gain > 0.0)) $fatal(1, "burst_tb: no output before tx falls");
    $display("final %.9e", final_gain);

    // settling, from the last time the gain came into the band
    in_range = in_band(gain_at(tx_time), final_gain);
    entered = tx_time;
    for (int i = 0; i < event_times.size(); i++)
      if (event_times[i] > tx_time && event_times[i] < off_time) begin
        if (!in_range && in_band(event_gains[i], final_gain)) entered = event_times[i];
        in_range = in_band(event_gains[i], final_gain);
      end
    if (!in_range) $fatal(1, "burst_tb: the gain is outside 0.5 dB of final when tx falls");
    $display("settle_ns %.3f", entered - tx_time);

    rise10 = crossing(tx_time, off_time, 0.1 * final_gain, 1'b1);
    rise90 = crossing(tx_time, off_time, 0.9 * final_gain, 1'b1);
    if (rise10 < 0.0 || rise90 < 0.0) $fatal(1, "burst_tb: the gain never reaches 90%% of final");
    $display("rise10_ns %.3f", rise10 - tx_time);
    $display("rise90_ns %.3f", rise90 - tx_time);

    fall = crossing(off_time, stop_time, final_gain * 10.0 ** (-OFF_DB / 20.0), 1'b0);
    if (fall < 0.0) $fatal(1, "burst_tb: the gain does not fall 40 dB below final before %.3f ns", stop_time);
    $display("off_ns %.3f", fall - off_time);
  endtask

  initial begin : run
    string text, path;
    int level;

    {en, burst, tx} = 3'b010;

    if (!$value$plusargs("code=%s", text)) $fatal(1, "burst_tb: no gain code, give +code=N");
    if (text.len() != 1 || text[0] < "0" || text[0] > "3")
      $fatal(1, "burst_tb: +code=%s is not a code from 0 to 3", text);
    level = text.atoi();
    {gain1, gain0} = level[1:0];

    time_argument("en_ns", en_time);
    time_argument("tx_ns", tx_time);
    time_argument("off_ns", off_time);
    time_argument("stop_ns", stop_time);
    if (!(en_time >= 0.0 && tx_time > en_time && off_time > tx_time && stop_time > off_time))
      $fatal(1, "burst_tb: want 0 <= en_ns < tx_ns < off_ns < stop_ns, got %g, %g, %g, %g",
             en_time, tx_time, off_time, stop_time);
    if ($value$plusargs("times=%s", path)) read_offsets(path);

    wait (model.loaded);
    vdd = model.vdd0;
    in_re = SMALL;
    in_im = 0.0;

    // The delays round to 1 ps, so we take the edges' times as they happen.
    #(en_time - $realtime);
    en = 1'b1;
    en_time = $realtime;
    #(tx_time - $realtime);
    tx = 1'b1;
    tx_time = $realtime;
    #(off_time - $realtime);
    tx = 1'b0;
    off_time = $realtime;
    #(stop_time - $realtime);

    report();
    $finish(0);
  end

endmodule
