// gain_ctrl driving the model, as the model's testbenches share it
// The gain pins start unknown, as at power-up; each testbench drives them first.

  logic       en, gain1, gain0;
  logic [3:0] grp_on, grp_off;
  logic       bias_en;
  real        vdd = 0.0, in_re = 0.0, in_im = 0.0;
  real        out_re, out_im;
  logic [1:0] code;
  logic       active, settled;

  gain_ctrl decoder (
    .en(en), .gain1(gain1), .gain0(gain0),
    .grp_on(grp_on), .grp_off(grp_off), .bias_en(bias_en)
  );

  gisvane_model model (
    .bias_en(bias_en), .grp_on(grp_on), .vdd(vdd), .in_re(in_re), .in_im(in_im),
    .out_re(out_re), .out_im(out_im), .code(code), .active(active), .settled(settled)
  );
