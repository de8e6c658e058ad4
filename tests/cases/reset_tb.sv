// Power-up check of the control top and the model with en low and undriven pins
`timescale 1ns / 1ps

module reset_tb;

  `include "harness.svh"

  // a second model with en low and every other pin unknown
  logic [4:0] loose_pins = 5'bxxxxx;
  real        loose_re, loose_im;
  logic [1:0] loose_code;
  logic       loose_active, loose_settled, loose_ready;

  // the control top and its flip-flops, every input but en unknown
  logic [3:0] top_grp_on, top_grp_off, keep_on, keep_off;
  logic       top_bias_en, park, lite, fol_en, hand_in, hand_out, top_ready;
  logic [4:0] ramp;

  control logic_top (
    .en(en), .gain1(gain1), .gain0(gain0), .burst(burst), .tx(tx), .clk(clk),
    .grp_on(top_grp_on), .grp_off(top_grp_off), .keep_on(keep_on), .keep_off(keep_off),
    .bias_en(top_bias_en), .park(park), .lite(lite), .fol_en(fol_en),
    .hand_in(hand_in), .hand_out(hand_out), .ramp(ramp), .ready(top_ready)
  );

  logic levels [2] = '{1'bx, 1'bz};
  int unknowns = 0;

  gisvane_model loose (
    .en(1'b0), .gain1(loose_pins[4]), .gain0(loose_pins[3]), .burst(loose_pins[2]), .tx(loose_pins[1]),
    .clk(loose_pins[0]), .vdd(vdd), .in_re(in_re), .in_im(in_im),
    .out_re(loose_re), .out_im(loose_im), .code(loose_code), .active(loose_active),
    .settled(loose_settled), .ready(loose_ready)
  );

  task automatic note(input bit unknown, input string what);
    if (unknown) begin
      unknowns++;
      $display("UNKNOWN %s", what);
    end
  endtask

  // Icarus 13 returns 1 for $isunknown of a concatenation inside an if, so we
  // look for X or Z through the XOR reduction of each output instead.
  task automatic count_model(input string when, input logic [1:0] level, input logic on,
                             input logic steady, input logic up, input real re, input real im);
    note((^level) === 1'bx, $sformatf("%s: code=%b", when, level));
    note((^on) === 1'bx, $sformatf("%s: active=%b", when, on));
    note((^steady) === 1'bx, $sformatf("%s: settled=%b", when, steady));
    note((^up) === 1'bx, $sformatf("%s: ready=%b", when, up));
    note(!model.is_finite(re), $sformatf("%s: out_re=%g", when, re));
    note(!model.is_finite(im), $sformatf("%s: out_im=%g", when, im));
  endtask

  task automatic count(input string when);
    note((^model.grp_on) === 1'bx, $sformatf("%s: grp_on=%b", when, model.grp_on));
    note((^model.grp_off) === 1'bx, $sformatf("%s: grp_off=%b", when, model.grp_off));
    note((^model.bias_en) === 1'bx, $sformatf("%s: bias_en=%b", when, model.bias_en));
    note((^{top_grp_on, top_grp_off, keep_on, keep_off}) === 1'bx,
         $sformatf("%s: control groups %b %b keepers %b %b", when, top_grp_on, top_grp_off, keep_on, keep_off));
    note((^{top_bias_en, park, lite, fol_en, hand_in, hand_out, ramp, top_ready}) === 1'bx,
         $sformatf("%s: control bias_en=%b park=%b lite=%b fol_en=%b hand=%b%b ramp=%b ready=%b", when,
                   top_bias_en, park, lite, fol_en, hand_in, hand_out, ramp, top_ready));
    note((^{logic_top.reset_n, logic_top.burst_sequencer.state, logic_top.burst_sequencer.groups,
            logic_top.burst_sequencer.ramp, logic_top.burst_sequencer.live}) === 1'bx,
         $sformatf("%s: sequencer flip-flops unknown", when));
    count_model(when, code, active, settled, ready, out_re, out_im);
    count_model({when, ", loose pins ", $sformatf("%b", loose_pins)},
                loose_code, loose_active, loose_settled, loose_ready, loose_re, loose_im);
  endtask

  initial begin : run
    en = 1'b0;
    #1;
    count("at power-up, gain pins x");

    foreach (levels[high])
      foreach (levels[low]) begin
        gain1 = levels[high];
        gain0 = levels[low];
        burst = levels[low];
        tx = levels[high];
        clk = levels[low];
        loose_pins = {levels[high], levels[low], levels[low], levels[high], levels[low]};
        in_re = 0.1;
        vdd = 1.2;
        #1;
        count($sformatf("gain1=%b gain0=%b", gain1, gain0));
      end

    // nothing may start while en stays low, with clk running in either mode
    #1000;
    count("1 us later");
    foreach (levels[mode]) begin
      burst = levels[mode];
      repeat (16) begin
        clk = 1'b1;
        #31.25;
        clk = 1'b0;
        #31.25;
      end
      count($sformatf("clk running, burst=%b", burst));
    end
    burst = 1'b1;
    repeat (16) begin
      clk = 1'b1;
      #31.25;
      clk = 1'b0;
      #31.25;
    end
    count("clk running, burst=1");

    $display("unknowns %0d", unknowns);
    $finish(0);
  end

endmodule
