// Decode and defined-output check for gain_ctrl
`timescale 1ns / 1ps

module gain_ctrl_tb;

  logic       en, gain1, gain0;
  logic [3:0] grp_on, grp_off;
  logic       bias_en;

  logic levels [4] = '{1'b0, 1'b1, 1'bx, 1'bz};

  int passed = 0;
  int failed = 0;

  gain_ctrl dut (
    .en(en), .gain1(gain1), .gain0(gain0),
    .grp_on(grp_on), .grp_off(grp_off), .bias_en(bias_en)
  );

  task automatic apply(input logic enable, input logic high, input logic low);
    logic [3:0] want_on;
    en = enable;
    gain1 = high;
    gain0 = low;
    #1;

    // X on the gain pins only matters while enabled
    if (enable) want_on = {high & low, high, high | low, 1'b1};
    else want_on = 4'b0000;

    // Icarus 13 returns 1 for $isunknown of a concatenation inside an if, so
    // we look for X or Z through the XOR reduction instead.
    if ((^{grp_on, grp_off, bias_en}) === 1'bx) begin
      failed++;
      $display("FAIL en=%b gain=%b%b: undefined output on=%b off=%b bias_en=%b",
               enable, high, low, grp_on, grp_off, bias_en);
    end else if (grp_on !== want_on || grp_off !== ~want_on || bias_en !== enable) begin
      failed++;
      $display("FAIL en=%b gain=%b%b: on=%b off=%b bias_en=%b, want on=%b",
               enable, high, low, grp_on, grp_off, bias_en, want_on);
    end else begin
      passed++;
    end
  endtask

  initial begin
    // every defined input
    for (int code = 0; code < 8; code++)
      apply(code[2], code[1], code[0]);

    // disabled with unknown or floating gain pins
    foreach (levels[high])
      foreach (levels[low])
        apply(1'b0, levels[high], levels[low]);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "gain_ctrl decode check failed");
    $finish;
  end

endmodule
