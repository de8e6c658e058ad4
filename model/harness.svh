// The model on its pins, as the model's testbenches share it
// Every pin starts unknown, as at power-up, and each testbench drives them first.

  logic       en, gain1, gain0, burst, tx, clk;
  real        vdd = 0.0, in_re = 0.0, in_im = 0.0;
  real        out_re, out_im;
  logic [1:0] code;
  logic       active, settled, ready;

  gisvane_model model (
    .en(en), .gain1(gain1), .gain0(gain0), .burst(burst), .tx(tx), .clk(clk),
    .vdd(vdd), .in_re(in_re), .in_im(in_im),
    .out_re(out_re), .out_im(out_im), .code(code), .active(active), .settled(settled), .ready(ready)
  );
