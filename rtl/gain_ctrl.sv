// Gain-step decoder for the stage-1 unit groups (1, 1, 2 and 4 units)
module gain_ctrl (
  input  logic       en,
  input  logic       gain1,
  input  logic       gain0,
  output logic [3:0] grp_on,
  output logic [3:0] grp_off,
  output logic       bias_en
);

  always_comb begin
    grp_on[0] = en;
    grp_on[1] = en & (gain1 | gain0);
    grp_on[2] = en & gain1;
    grp_on[3] = en & gain1 & gain0;
  end

  assign grp_off = ~grp_on;
  assign bias_en = en;

endmodule
