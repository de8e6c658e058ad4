// Control logic of the amplifier: the static gain decode and the burst sequencer.
// With burst low every output is a gate function of en and the gain pins, as before burst mode,
// and the clock is stopped. With burst high and en high the sequencer runs on clk, gated by
// en and burst in the kit's latch clock gate, and its registers drive the outputs.
// en low gives the static en-low values in both modes and resets the sequencer at once.
module control #(
  parameter int READY_CLKS = 192
) (
  input  logic       en,
  input  logic       gain1,
  input  logic       gain0,
  input  logic       burst,
  input  logic       tx,
  input  logic       clk,
  output logic [3:0] grp_on,
  output logic [3:0] grp_off,
  output logic [3:0] keep_on,
  output logic [3:0] keep_off,
  output logic       bias_en,
  output logic       park,
  output logic       lite,
  output logic       fol_en,
  output logic       hand_in,
  output logic       hand_out,
  output logic [4:0] ramp,
  output logic       ready
);

  logic       run, gated_clk, reset_n;
  logic [1:0] release_q;
  logic [3:0] static_on, static_off, groups;
  logic       live, ramp_hand_in, ramp_hand_out;
  logic [4:0] ramp_code;
  logic [2:0] state;

  assign run = en & burst;

  // clock gate and reset release
  // The gate also closes with burst low so that clk costs nothing in the static
  // mode and a later burst always starts from off. Its latch takes run only
  // while clk is low, so en rising in clk's high half waits for the next whole
  // pulse. The two release flops keep every sequencer flop leaving reset on the
  // same edge, clear of the gated edge that follows en.
  sg13g2_lgcp_1 clock_gate (.GCLK(gated_clk), .CLK(clk), .GATE(run));

  always_ff @(posedge gated_clk or negedge run)
    if (!run) release_q <= '0;
    else release_q <= {release_q[0], 1'b1};

  assign reset_n = release_q[1];

  // static decode, as before burst mode
  gain_ctrl decoder (
    .en(en), .gain1(gain1), .gain0(gain0),
    .grp_on(static_on), .grp_off(static_off), .bias_en(bias_en)
  );

  sequencer #(.READY_CLKS(READY_CLKS)) burst_sequencer (
    .clk(gated_clk), .reset_n(reset_n), .tx(tx), .gain1(gain1), .gain0(gain0),
    .groups(groups), .live(live), .hand_in(ramp_hand_in), .hand_out(ramp_hand_out),
    .ramp(ramp_code), .state(state)
  );

  // outputs
  // The feed keeps its standby bleed through the whole burst, because a bleed
  // stepped back at the ramp's first edge would move vdd1 by tens of mV in one clk.
  // In burst mode en also acts on the outputs directly, so they reach their
  // en-low values at once and not one reset delay later. The mode select is
  // burst alone, which keeps it still across en edges.
  assign grp_on   = burst ? (en ? groups : 4'b0000) : static_on;
  assign keep_on  = burst ? (en ? (live ? ~groups : 4'b0000) : 4'b1111) : static_off;
  assign grp_off  = ~grp_on;
  assign keep_off = ~keep_on;
  assign park     = run & ~live;
  assign lite     = run;
  assign fol_en   = run & live;
  assign hand_in  = ~run | ramp_hand_in;
  assign hand_out = ~run | ramp_hand_out;
  assign ramp     = run ? ramp_code : 5'd0;
  assign ready    = run & state[1];

endmodule
