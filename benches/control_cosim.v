// Gate-level control netlist for ngspice's d_cosim: inputs first, then outputs, in the order of the deck's bridges
`timescale 1ns / 10ps

module control_cosim (
  input  wire        en,
  input  wire        gain1,
  input  wire        gain0,
  input  wire        burst,
  input  wire        tx,
  input  wire        clk,
  output wire [3:0]  grp_on,
  output wire [3:0]  grp_off,
  output wire [3:0]  keep_on,
  output wire [3:0]  keep_off,
  output wire [5:0]  flags,
  output wire [4:0]  ramp,
  output wire        ready
);

  // Every input is unknown for the first nanosecond, as at power-up, so that the
  // kit's flop models see their reset level change and leave X.
  logic powered = 1'b0;
  initial #1 powered = 1'b1;
  wire en_in = powered ? en : 1'bx;

  // clk from inside
  // With +clk_start_ns=T the logic makes its own 16 MHz clk from T on and
  // ignores the clk bridge, because every edge of a pulse source in the deck
  // is a breakpoint that costs ngspice about 16 time steps.
  real  clk_start_ns;
  logic own_clk = 1'b0;
  bit   clk_inside = 1'b0;

  initial
    if ($value$plusargs("clk_start_ns=%f", clk_start_ns)) begin
      clk_inside = 1'b1;
      #(clk_start_ns);
      forever begin
        own_clk = 1'b1;
        #31.25;
        own_clk = 1'b0;
        #31.25;
      end
    end

  wire clk_in = clk_inside ? own_clk : clk;

  control logic_top (
    .en(en_in), .gain1(gain1), .gain0(gain0), .burst(burst), .tx(tx), .clk(clk_in),
    .grp_on(grp_on), .grp_off(grp_off), .keep_on(keep_on), .keep_off(keep_off),
    .bias_en(flags[5]), .park(flags[4]), .lite(flags[3]), .fol_en(flags[2]),
    .hand_in(flags[1]), .hand_out(flags[0]), .ramp(ramp), .ready(ready)
  );

endmodule
