// Static view of the control logic (burst tied low) against the control RTL with burst low
`timescale 1ns / 1ps

module control_static_tb;

  logic       en, gain1, gain0, tx, clk;
  logic [3:0] rtl_on, rtl_off, rtl_keep_on, rtl_keep_off, view_on, view_off, view_keep_on, view_keep_off;
  logic [4:0] rtl_ramp, view_ramp;
  logic [6:0] rtl_flags, view_flags;
  int checks = 0;
  int failed = 0;

  control rtl (
    .en(en), .gain1(gain1), .gain0(gain0), .burst(1'b0), .tx(tx), .clk(clk),
    .grp_on(rtl_on), .grp_off(rtl_off), .keep_on(rtl_keep_on), .keep_off(rtl_keep_off),
    .bias_en(rtl_flags[0]), .park(rtl_flags[1]), .lite(rtl_flags[2]), .fol_en(rtl_flags[3]),
    .hand_in(rtl_flags[4]), .hand_out(rtl_flags[5]), .ramp(rtl_ramp), .ready(rtl_flags[6])
  );

  control_static view (
    .en(en), .gain1(gain1), .gain0(gain0), .burst(1'b0), .tx(tx), .clk(clk),
    .grp_on(view_on), .grp_off(view_off), .keep_on(view_keep_on), .keep_off(view_keep_off),
    .bias_en(view_flags[0]), .park(view_flags[1]), .lite(view_flags[2]), .fol_en(view_flags[3]),
    .hand_in(view_flags[4]), .hand_out(view_flags[5]), .ramp(view_ramp), .ready(view_flags[6])
  );

  // every input combination, tx and clk included
  initial begin
    for (int pattern = 0; pattern < 32; pattern++) begin
      {en, gain1, gain0, tx, clk} = 5'(pattern);
      #5;
      checks++;
      if ({rtl_on, rtl_off, rtl_keep_on, rtl_keep_off, rtl_ramp, rtl_flags}
          !== {view_on, view_off, view_keep_on, view_keep_off, view_ramp, view_flags}) begin
        failed++;
        $display("FAIL inputs %b: rtl %b %b %b %b %b %b, view %b %b %b %b %b %b", 5'(pattern),
                 rtl_on, rtl_off, rtl_keep_on, rtl_keep_off, rtl_ramp, rtl_flags,
                 view_on, view_off, view_keep_on, view_keep_off, view_ramp, view_flags);
      end
    end
    $display("checks %0d failed %0d", checks, failed);
    $finish;
  end

endmodule
