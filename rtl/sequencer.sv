// The burst sequencer brings the parked bias, the ramps and the stage-1 groups up and down around tx.
// Each clk it takes at most one step along a fixed path (unpark, ramp up one count a clk,
// hand_in, hand_out, then one group every four clk), forward while tx is high and the warm
// count is done and backward otherwise, so a tx change mid-way reverses from where it is.
// The gain pins set how many groups the forward path ends on, and a later change steps them.
module sequencer #(
  parameter int READY_CLKS = 192
) (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       tx,
  input  logic       gain1,
  input  logic       gain0,
  output logic [3:0] groups,
  output logic       live,
  output logic       hand_in,
  output logic       hand_out,
  output logic [4:0] ramp,
  output logic [2:0] state
);

  localparam logic [4:0] RAMP_TOP = 5'd22;
  localparam int COUNT_BITS = $clog2(READY_CLKS + 1);

  typedef enum logic [2:0] {
    OFF       = 3'b000,
    WARM      = 3'b001,
    STANDBY   = 3'b011,
    RAMP_UP   = 3'b010,
    ON        = 3'b110,
    RAMP_DOWN = 3'b111
  } state_t;

  state_t state_q, state_d;
  logic [COUNT_BITS-1:0] count;
  logic [1:0] tx_sync;
  logic [1:0] gain_meta, gain_sync, gain_last, code;
  logic [1:0] since;
  logic [3:0] groups_d;
  logic       live_d, hand_in_d, hand_out_d;
  logic [4:0] ramp_d;
  logic       ready, up, step, top, level_low, level_high;
  logic [3:0] target;

  assign state = state_q;

  // synchronisers
  // The gain code is taken only when two samples agree, because the pins of a
  // code change are not switched together and a mixed sample could step a group
  // the wrong way.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      tx_sync   <= '0;
      gain_meta <= '0;
      gain_sync <= '0;
      gain_last <= '0;
      code      <= '0;
    end else begin
      tx_sync   <= {tx_sync[0], tx};
      gain_meta <= {gain1, gain0};
      gain_sync <= gain_meta;
      gain_last <= gain_sync;
      if (gain_sync == gain_last) code <= gain_sync;
    end

  // warm count
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) count <= '0;
    else if (count != COUNT_BITS'(READY_CLKS)) count <= count + 1'b1;

  assign ready = state_q != OFF && state_q != WARM;
  assign up = ready && tx_sync[1];

  // groups on at the code, thermometer
  always_comb begin
    unique case (code)
      2'd0: target = 4'b0001;
      2'd1: target = 4'b0011;
      2'd2: target = 4'b0111;
      default: target = 4'b1111;
    endcase
  end

  assign level_low  = (groups & ~target) == '0 && groups != target;
  assign level_high = (groups & ~target) != '0;
  assign top = ramp == RAMP_TOP;

  // next step along the path
  // Each step waits for a gap since the previous one: none for the unpark, the
  // park and the ramp counts, 2 clk for hand_in, 4 clk for hand_out and every
  // group step, and 4 clk before the ramp leaves its top on the way down, so
  // a reversal keeps the hand-over and keeper fade times too.
  always_comb begin
    groups_d   = groups;
    live_d     = live;
    hand_in_d  = hand_in;
    hand_out_d = hand_out;
    ramp_d     = ramp;
    step       = 1'b0;

    if (up) begin
      if (!live) begin
        live_d = 1'b1;
        step = 1'b1;
      end else if (!top) begin
        ramp_d = ramp + 1'b1;
        step = 1'b1;
      end else if (!hand_in) begin
        step = since != 2'd0;
        hand_in_d = step;
      end else if (!hand_out) begin
        step = since == 2'd3;
        hand_out_d = step;
      end else if (level_low || level_high) begin
        step = since == 2'd3;
        if (step) groups_d = level_low ? {groups[2:0], 1'b1} : {1'b0, groups[3:1]};
      end
    end else begin
      if (groups != '0) begin
        step = since == 2'd3;
        if (step) groups_d = {1'b0, groups[3:1]};
      end else if (hand_out) begin
        step = since == 2'd3;
        hand_out_d = !step;
      end else if (hand_in) begin
        step = since == 2'd3;
        hand_in_d = !step;
      end else if (ramp != '0) begin
        step = !top || since == 2'd3;
        if (step) ramp_d = ramp - 1'b1;
      end else if (live) begin
        live_d = 1'b0;
        step = 1'b1;
      end
    end
  end

  // state
  always_comb begin
    state_d = state_q;
    unique case (state_q)
      OFF:     state_d = WARM;
      WARM:    if (count == COUNT_BITS'(READY_CLKS - 1)) state_d = STANDBY;
      STANDBY: if (up) state_d = RAMP_UP;
      default:
        if (!up && live_d) state_d = RAMP_DOWN;
        else if (!up) state_d = STANDBY;
        else if (state_q == RAMP_DOWN) state_d = RAMP_UP;
        else if (hand_out_d && groups_d == target) state_d = ON;
    endcase
  end

  // path registers
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state_q  <= OFF;
      groups   <= '0;
      live     <= 1'b0;
      hand_in  <= 1'b0;
      hand_out <= 1'b0;
      ramp     <= '0;
      since    <= '0;
    end else begin
      state_q  <= state_d;
      groups   <= groups_d;
      live     <= live_d;
      hand_in  <= hand_in_d;
      hand_out <= hand_out_d;
      ramp     <= ramp_d;
      if (step) since <= '0;
      else if (since != 2'd3) since <= since + 1'b1;
    end

endmodule
