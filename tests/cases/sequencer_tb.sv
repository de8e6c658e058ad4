// Self-checking bench of the control logic: static decode, burst sequence, en phase, clk stops
`timescale 1ns / 1ps

module sequencer_tb;

  localparam realtime PERIOD = 62.5;
  localparam int READY_CLKS = 192;

  // Edges are counted from a pin change: tx and the gain pins pass two
  // synchroniser flops (the gain code one more for its agreement check), and en
  // passes the two reset release flops before the warm count starts.
  localparam int TX_EDGE = 3;
  localparam int GAIN_EDGE = 5;
  localparam int READY_EDGE = READY_CLKS + 2;

  localparam logic [2:0] OFF = 3'b000, WARM = 3'b001, STANDBY = 3'b011;
  localparam logic [2:0] RAMP_UP = 3'b010, ON = 3'b110, RAMP_DOWN = 3'b111;

  typedef struct packed {
    logic [3:0] groups;
    logic [3:0] keepers;
    logic       park;
    logic       lite;
    logic       fol_en;
    logic       hand_in;
    logic       hand_out;
    logic [4:0] ramp;
  } pins_t;

  logic       en, gain1, gain0, burst, tx, clk = 1'b0;
  logic [3:0] grp_on, grp_off, keep_on, keep_off;
  logic       bias_en, park, lite, fol_en, hand_in, hand_out, ready;
  logic [4:0] ramp;

  control dut (
    .en(en), .gain1(gain1), .gain0(gain0), .burst(burst), .tx(tx), .clk(clk),
    .grp_on(grp_on), .grp_off(grp_off), .keep_on(keep_on), .keep_off(keep_off),
    .bias_en(bias_en), .park(park), .lite(lite), .fol_en(fol_en),
    .hand_in(hand_in), .hand_out(hand_out), .ramp(ramp), .ready(ready)
  );

  int  checks = 0;
  int  failed = 0;
  bit  clock_running = 1'b1;
  bit  watching = 1'b0;

  always #(PERIOD / 2) if (clock_running) clk = ~clk;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failed++;
      if (failed <= 40) $display("FAIL at %.3f ns: %s", $realtime, what);
    end
  endtask

  // expected pins
  function automatic pins_t path(input bit live, input int code, input bit ready_in,
                                 input bit ready_out, input int level);
    pins_t want;
    want.groups   = 4'((1 << level) - 1);
    want.keepers  = live ? ~want.groups : 4'b0000;
    want.park     = !live;
    want.lite     = 1'b1;
    want.fol_en   = live;
    want.hand_in  = ready_in;
    want.hand_out = ready_out;
    want.ramp     = 5'(code);
    return want;
  endfunction

  function automatic pins_t parked();
    return path(1'b0, 0, 1'b0, 1'b0, 0);
  endfunction

  function automatic pins_t static_pins(input logic enable, input logic high, input logic low);
    pins_t want;
    want.groups   = enable ? {high & low, high, high | low, 1'b1} : 4'b0000;
    want.keepers  = ~want.groups;
    want.park     = 1'b0;
    want.lite     = 1'b0;
    want.fol_en   = 1'b0;
    want.hand_in  = 1'b1;
    want.hand_out = 1'b1;
    want.ramp     = '0;
    return want;
  endfunction

  // position on the way up, step edges counted from the unpark
  function automatic pins_t rising(input int step, input int level);
    int groups_on;
    groups_on = step >= 32 ? (step - 32) / 4 + 1 : 0;
    if (groups_on > level) groups_on = level;
    return path(1'b1, step < 22 ? step : 22, step >= 24, step >= 28, groups_on);
  endfunction

  // position on the way down, from the first group off
  function automatic pins_t falling(input int step, input int level);
    int groups_on, after, code;
    groups_on = level - (step / 4 + 1);
    if (groups_on < 0) groups_on = 0;
    after = step - 4 * (level - 1);
    code = after < 12 ? 22 : 22 - (after - 11);
    if (code < 0) code = 0;
    if (after >= 34) return parked();
    return path(1'b1, code, after < 8, after < 4, groups_on);
  endfunction

  function automatic pins_t observed();
    return {grp_on, keep_on, park, lite, fol_en, hand_in, hand_out, ramp};
  endfunction

  function automatic string show(input pins_t pins);
    return $sformatf("groups=%b keepers=%b park=%b lite=%b fol_en=%b hand=%b%b ramp=%0d",
                     pins.groups, pins.keepers, pins.park, pins.lite, pins.fol_en,
                     pins.hand_in, pins.hand_out, pins.ramp);
  endfunction

  task automatic compare(input pins_t want, input string when);
    pins_t seen;
    seen = observed();
    check(seen === want && grp_off === ~grp_on && keep_off === ~keep_on && bias_en === en,
          $sformatf("%s: %s grp_off=%b keep_off=%b bias_en=%b, want %s", when, show(seen),
                    grp_off, keep_off, bias_en, show(want)));
  endtask

  task automatic check_state(input logic [2:0] want, input string when);
    check(ready === (en && burst && want != OFF && want != WARM),
          $sformatf("%s: ready %b in state %b", when, ready, want));
`ifndef GATE_LEVEL
    check(dut.burst_sequencer.state === want,
          $sformatf("%s: state %b, want %b", when, dut.burst_sequencer.state, want));
`endif
  endtask

  // a quarter period after the next clk rise, or 1 ns into clk's low half
  task automatic after_edge();
    @(posedge clk);
    #(PERIOD / 4);
  endtask

  task automatic low_half();
    @(negedge clk);
    #1;
  endtask

  task automatic edges(input int count);
    repeat (count) @(posedge clk);
    #(PERIOD / 4);
  endtask

  task automatic set_code(input int code);
    {gain1, gain0} = 2'(code);
  endtask

  task automatic stop_clock(input logic level);
    if (clk !== level) @(clk);
    clock_running = 1'b0;
  endtask

  // glitch watch
  // Every output may change once per time step at most, so a second change at
  // the same time is a glitch of the zero-delay logic.
  pins_t   last_pins;
  realtime last_change [18];

  initial foreach (last_change[bit_index]) last_change[bit_index] = -1.0;

  always @(grp_on, keep_on, park, lite, fol_en, hand_in, hand_out, ramp) begin
    pins_t now;
    now = observed();
    for (int bit_index = 0; bit_index < 18; bit_index++)
      if (now[bit_index] !== last_pins[bit_index]) begin
        if (last_change[bit_index] == $realtime && $realtime > 0.0)
          check(1'b0, $sformatf("output bit %0d changed twice at one time", bit_index));
        last_change[bit_index] = $realtime;
      end
    last_pins = now;
  end

  // path rules, checked on every clk while a burst runs
  pins_t previous;
  int    since_group = 100;
  bit    have_previous = 1'b0;

  always @(posedge clk) begin
    pins_t now;
    bit live, was_live;
    #(PERIOD / 4);
    if (!watching || !(en && burst)) begin
      have_previous = 1'b0;
    end else begin
      now = observed();
      live = now.fol_en;
      check(now.park === !live && now.lite === 1'b1 && now.keepers === (live ? ~now.groups : 4'b0000),
            $sformatf("park, lite, fol_en and keepers disagree: %s", show(now)));
      check(now.groups == 4'b0000 || now.groups == 4'b0001 || now.groups == 4'b0011
            || now.groups == 4'b0111 || now.groups == 4'b1111,
            $sformatf("groups %b not a thermometer code", now.groups));
      check(now.ramp <= 22 && (!now.hand_in || now.ramp == 22) && (!now.hand_out || now.hand_in)
            && (now.groups == 0 || now.hand_out) && (live || now.ramp == 0),
            $sformatf("ramp and hand-over out of order: %s", show(now)));
      check(grp_off === ~grp_on && keep_off === ~keep_on && bias_en === 1'b1,
            $sformatf("complements: grp_off=%b keep_off=%b bias_en=%b", grp_off, keep_off, bias_en));
      since_group++;
      if (have_previous) begin
        was_live = previous.fol_en;
        check(int'(now.ramp) - int'(previous.ramp) <= 1 && int'(previous.ramp) - int'(now.ramp) <= 1,
              $sformatf("ramp stepped from %0d to %0d", previous.ramp, now.ramp));
        if (now.groups != previous.groups) begin
          check(since_group >= 4, $sformatf("group step %0d clk after the previous one", since_group));
          check(now.groups == {previous.groups[2:0], 1'b1} || now.groups == {1'b0, previous.groups[3:1]},
                $sformatf("groups %b to %b in one step", previous.groups, now.groups));
          since_group = 0;
        end
        if (live != was_live)
          check(now.groups == 0 && previous.groups == 0,
                $sformatf("keepers switched with groups %b to %b", previous.groups, now.groups));
      end
      previous = now;
      have_previous = 1'b1;
    end
  end

  // every edge of a rise from standby, or from a known edge of a reversal
  task automatic follow_up(input int first, input int level, input int count, input pins_t waiting,
                           input string what, input int stop_at = -1, input logic stop_level = 1'b1);
    for (int edge_index = 1; edge_index <= count; edge_index++) begin
      after_edge();
      compare(edge_index < first ? waiting : rising(edge_index - first, level),
              $sformatf("%s, edge %0d", what, edge_index));
      if (edge_index == stop_at) begin
        pins_t held;
        held = observed();
        stop_clock(stop_level);
        repeat (4) begin
          #500;
          check(observed() === held, $sformatf("%s: pins moved with clk stopped", what));
        end
        clock_running = 1'b1;
      end
    end
  endtask

  task automatic follow_down(input int first, input int level, input int count, input pins_t waiting,
                             input string what);
    for (int edge_index = 1; edge_index <= count; edge_index++) begin
      after_edge();
      compare(edge_index < first ? waiting : falling(edge_index - first, level),
              $sformatf("%s, edge %0d", what, edge_index));
    end
  endtask

  // en rising at a phase of clk, tx already high, up to the on state at code 3
  task automatic en_phase(input realtime phase);
    string what;
    what = $sformatf("en %.3f ns after clk rise", phase);
    en = 1'b0;
    set_code(3);
    tx = 1'b1;
    edges(3);
    @(posedge clk);
    #(phase);
    en = 1'b1;
    #0.001;
    compare(parked(), {what, ", at once"});
    for (int edge_index = 1; edge_index <= READY_EDGE + 48; edge_index++) begin
      logic [2:0] want;
      after_edge();
      compare(edge_index <= READY_EDGE ? parked() : rising(edge_index - READY_EDGE - 1, 4),
              $sformatf("%s, edge %0d", what, edge_index));
      if (edge_index < 3) want = OFF;
      else if (edge_index < READY_EDGE) want = WARM;
      else if (edge_index == READY_EDGE) want = STANDBY;
      else if (edge_index < READY_EDGE + 1 + 44) want = RAMP_UP;
      else want = ON;
      check_state(want, $sformatf("%s, edge %0d", what, edge_index));
    end
  endtask

  task automatic static_mode();
    logic levels [3] = '{1'b0, 1'b1, 1'bx};
    burst = 1'b0;
    stop_clock(1'b0);
    for (int pins = 0; pins < 8; pins++)
      foreach (levels[tx_level])
        foreach (levels[clk_level]) begin
          {en, gain1, gain0} = 3'(pins);
          tx = levels[tx_level];
          clk = levels[clk_level];
          #1;
          compare(static_pins(en, gain1, gain0),
                  $sformatf("static en=%b gain=%b%b tx=%b clk=%b", en, gain1, gain0, tx, clk));
        end
    clk = 1'b0;
    clock_running = 1'b1;

    // a running clk and tx change nothing
    for (int pins = 0; pins < 8; pins++) begin
      {en, gain1, gain0} = 3'(pins);
      repeat (6) begin
        after_edge();
        tx = ~tx;
        compare(static_pins(en, gain1, gain0), $sformatf("static en=%b gain=%b%b, clk running",
                                                         en, gain1, gain0));
        check_state(OFF, "static mode");
      end
    end
  endtask

  // standby at code, waiting out the synchronisers
  task automatic to_standby(input int code);
    tx = 1'b0;
    set_code(code);
    edges(120);
    compare(parked(), "standby");
    check_state(STANDBY, "standby");
  endtask

  task automatic burst_at(input int code);
    string what;
    int level;
    level = code + 1;
    to_standby(code);

    what = $sformatf("ramp up to code %0d", code);
    low_half();
    tx = 1'b1;
    follow_up(TX_EDGE, level, TX_EDGE + 32 + 4 * level + 4, parked(), what);
    check_state(ON, what);

    what = $sformatf("ramp down from code %0d", code);
    low_half();
    tx = 1'b0;
    follow_down(TX_EDGE, level, TX_EDGE + 4 * (level - 1) + 40, rising(1000, level), what);
    check_state(STANDBY, what);
  endtask

  task automatic gain_changes();
    string what;
    to_standby(3);
    low_half();
    tx = 1'b1;
    edges(TX_EDGE + 60);
    compare(rising(1000, 4), "on at code 3");

    // down 3 to 0, then up 0 to 2
    what = "gain 3 to 0 while on";
    low_half();
    set_code(0);
    for (int edge_index = 1; edge_index <= 20; edge_index++) begin
      int level;
      after_edge();
      level = edge_index < GAIN_EDGE ? 4 : 4 - ((edge_index - GAIN_EDGE) / 4 + 1);
      if (level < 1) level = 1;
      compare(rising(1000, level), $sformatf("%s, edge %0d", what, edge_index));
      check_state(ON, what);
    end
    what = "gain 0 to 2 while on";
    low_half();
    set_code(2);
    for (int edge_index = 1; edge_index <= 20; edge_index++) begin
      int level;
      after_edge();
      level = edge_index < GAIN_EDGE ? 1 : 1 + ((edge_index - GAIN_EDGE) / 4 + 1);
      if (level > 3) level = 3;
      compare(rising(1000, level), $sformatf("%s, edge %0d", what, edge_index));
    end

    // 2 to 1 with gain0 a clk ahead of gain1: one sample of code 3 must not step up
    what = "gain 2 to 1, pins a clk apart";
    low_half();
    gain0 = 1'b1;
    after_edge();
    low_half();
    gain1 = 1'b0;
    for (int edge_index = 1; edge_index <= 16; edge_index++) begin
      after_edge();
      check(grp_on === 4'b0111 || grp_on === 4'b0011, $sformatf("%s: groups %b", what, grp_on));
    end
    compare(rising(1000, 2), what);

    // a code change before the groups start decides where they stop
    what = "gain 3 to 1 during the ramp";
    low_half();
    tx = 1'b0;
    edges(80);
    set_code(3);
    edges(10);
    low_half();
    tx = 1'b1;
    edges(12);
    set_code(1);
    follow_up(TX_EDGE - 12, 2, TX_EDGE - 12 + 32 + 4 * 2 + 8, parked(), what);
    check_state(ON, what);
    low_half();
    tx = 1'b0;
    edges(80);
  endtask

  task automatic reversals();
    string what;

    // down from ramp 10 of the way up
    to_standby(3);
    what = "tx low at ramp 10";
    low_half();
    tx = 1'b1;
    follow_up(TX_EDGE, 4, TX_EDGE + 10, parked(), what);
    low_half();
    tx = 1'b0;
    for (int edge_index = 1; edge_index <= 20; edge_index++) begin
      int code;
      after_edge();
      code = edge_index <= 2 ? 10 + edge_index : 12 - (edge_index - 2);
      compare(code < 0 ? parked() : path(1'b1, code, 1'b0, 1'b0, 0),
              $sformatf("%s, edge %0d", what, edge_index));
      check_state(code < 0 ? STANDBY : edge_index < TX_EDGE ? RAMP_UP : RAMP_DOWN, what);
    end

    // back up from ramp 4 of the way down; from edge 3 on it is a rise from edge 0
    what = "tx high at ramp 4 of the way down";
    low_half();
    tx = 1'b1;
    edges(TX_EDGE + 50);
    low_half();
    tx = 1'b0;
    follow_down(TX_EDGE, 4, TX_EDGE + 41, rising(1000, 4), what);
    check(ramp == 5'd4, $sformatf("%s: ramp %0d", what, ramp));
    low_half();
    tx = 1'b1;
    for (int edge_index = 1; edge_index <= 50; edge_index++) begin
      after_edge();
      compare(edge_index < TX_EDGE ? path(1'b1, 4 - edge_index, 1'b0, 1'b0, 0) : rising(edge_index, 4),
              $sformatf("%s, edge %0d", what, edge_index));
      check_state(edge_index < TX_EDGE ? RAMP_DOWN : edge_index < 44 ? RAMP_UP : ON, what);
    end

    // down again a clk after group 1 came on
    what = "tx low a clk into group 1";
    to_standby(3);
    low_half();
    tx = 1'b1;
    follow_up(TX_EDGE, 4, TX_EDGE + 37, parked(), what);
    low_half();
    tx = 1'b0;
    follow_down(TX_EDGE, 2, TX_EDGE + 4 + 40, path(1'b1, 22, 1'b1, 1'b1, 2), what);
    check_state(STANDBY, what);

    // back up between the hand-overs of the way down
    what = "tx high between hand_out and hand_in";
    low_half();
    tx = 1'b1;
    edges(TX_EDGE + 52);
    low_half();
    tx = 1'b0;
    edges(TX_EDGE + 17);
    check(hand_out === 1'b0 && hand_in === 1'b1, {what, ": not between the hand-overs"});
    low_half();
    tx = 1'b1;
    for (int edge_index = 1; edge_index <= 24; edge_index++) begin
      int level;
      after_edge();
      level = edge_index < TX_EDGE + 4 ? 0 : (edge_index - TX_EDGE - 4) / 4 + 1;
      if (level > 4) level = 4;
      compare(path(1'b1, 22, 1'b1, edge_index >= TX_EDGE, level), $sformatf("%s, edge %0d", what, edge_index));
    end
    check_state(ON, what);

    // tx pulses: one between clk rises, one across a rise
    what = "tx pulse of 20 ns between clk rises";
    low_half();
    tx = 1'b0;
    edges(100);
    @(posedge clk);
    #(PERIOD / 2 + 10.0);
    tx = 1'b1;
    #20;
    tx = 1'b0;
    edges(10);
    compare(parked(), what);
    what = "tx pulse of 20 ns across a clk rise";
    @(posedge clk);
    #(PERIOD - 10.0);
    tx = 1'b1;
    #20;
    tx = 1'b0;
    for (int edge_index = 2; edge_index <= 10; edge_index++) begin
      after_edge();
      compare(edge_index == TX_EDGE ? path(1'b1, 0, 1'b0, 1'b0, 0) : parked(),
              $sformatf("%s, edge %0d", what, edge_index));
    end
  endtask

  task automatic en_low_mid_burst();
    string what;

    // on at code 2, clk stopped high, then en low: off without a clk edge
    what = "en low while on, clk stopped";
    to_standby(2);
    low_half();
    tx = 1'b1;
    edges(TX_EDGE + 50);
    stop_clock(1'b1);
    #5;
    en = 1'b0;
    #0.01;
    compare(static_pins(1'b0, gain1, gain0), what);
    #1000;
    compare(static_pins(1'b0, gain1, gain0), what);
    clock_running = 1'b1;
    edges(10);
    compare(static_pins(1'b0, gain1, gain0), what);

    // en back with tx high: warm again, the whole count
    what = "en high again, tx high";
    low_half();
    en = 1'b1;
    #0.01;
    compare(parked(), what);
    follow_up(READY_EDGE + 1, 3, READY_EDGE + 1 + 44, parked(), what);

    // en low in the middle of the ramp, clk running
    what = "en low at ramp 8 of the way down";
    low_half();
    tx = 1'b0;
    edges(TX_EDGE + 33);
    check(ramp == 5'd8, $sformatf("%s: ramp %0d", what, ramp));
    @(posedge clk);
    #10;
    en = 1'b0;
    #0.01;
    compare(static_pins(1'b0, gain1, gain0), what);
    edges(5);
    compare(static_pins(1'b0, gain1, gain0), what);
    check_state(OFF, what);
  endtask

  task automatic clock_stops();
    string what;

    // stopped low in warm, then high and low in the ramp and the group steps
    what = "clk stopped in warm";
    en = 1'b0;
    tx = 1'b1;
    set_code(3);
    edges(3);
    low_half();
    en = 1'b1;
    edges(100);
    stop_clock(1'b0);
    #5000;
    compare(parked(), what);
    check_state(WARM, what);
    clock_running = 1'b1;
    follow_up(READY_EDGE - 100 + 1, 4, READY_EDGE - 100 + 1 + 50, parked(), what);

    what = "clk stopped in the ramp and between group steps";
    low_half();
    tx = 1'b0;
    edges(70);
    low_half();
    tx = 1'b1;
    follow_up(TX_EDGE, 4, TX_EDGE + 20, parked(), what, TX_EDGE + 10, 1'b1);
    for (int edge_index = TX_EDGE + 21; edge_index <= TX_EDGE + 50; edge_index++) begin
      after_edge();
      compare(rising(edge_index - TX_EDGE, 4), $sformatf("%s, edge %0d", what, edge_index));
      if (edge_index == TX_EDGE + 34) begin
        stop_clock(1'b0);
        #3000;
        clock_running = 1'b1;
      end
    end

    // en rising while clk is stopped: no edge until it runs again
    what = "en high with clk stopped";
    en = 1'b0;
    tx = 1'b1;
    edges(3);
    stop_clock(1'b1);
    #7;
    en = 1'b1;
    #2000;
    compare(parked(), what);
    check_state(OFF, what);
    clock_running = 1'b1;
    follow_up(READY_EDGE + 1, 4, READY_EDGE + 1 + 48, parked(), what);
  endtask

  task automatic burst_mode_change();
    string what;
    what = "burst low while on";
    @(posedge clk);
    #5;
    burst = 1'b0;
    #0.01;
    compare(static_pins(en, gain1, gain0), what);
    edges(20);
    compare(static_pins(en, gain1, gain0), what);
    check_state(OFF, what);

    what = "burst high again with en high";
    low_half();
    burst = 1'b1;
    #0.01;
    compare(parked(), what);
    follow_up(READY_EDGE + 1, 4, READY_EDGE + 1 + 48, parked(), what);
  endtask

  initial begin : run
    realtime phase;

    // inputs unknown until now, as at power-up
    {en, gain1, gain0, burst, tx} = '0;
    static_mode();

    burst = 1'b1;
    watching = 1'b1;

    // en against clk: both halves, and within 0.1 ns of either edge
    for (int index = 0; index < 25; index++) begin
      phase = 0.1 + index * (PERIOD - 0.2) / 24;
      en_phase(phase);
    end
    en_phase(0.01);
    en_phase(PERIOD / 2 - 0.01);
    en_phase(PERIOD / 2 + 0.01);
    en_phase(PERIOD - 0.01);

    for (int code = 0; code < 4; code++) burst_at(code);
    gain_changes();
    reversals();
    en_low_mid_burst();
    clock_stops();
    burst_mode_change();

    $display("checks %0d failed %0d", checks, failed);
    $finish(0);
  end

endmodule
