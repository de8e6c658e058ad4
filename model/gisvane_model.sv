// Real-number model of the Gisvane amplifier on the complex envelope at 2.44 GHz.
// The input is compressed by stage 1, scaled by the ABCD cascade gain of the
// selected code and by the supply, and compressed again by stage 2. The chip's own
// control logic decodes the pins, so in burst mode the groups and the stage-2 ramp
// come from the sequencer's RTL. After bias_en rises the output stays off for t_delay
// and then ramps in with time constant tau, and it drops to zero at once when bias_en
// falls. The parameters are read at time 0 from the file named by +model_params=FILE.
//
// The supply term's sensitivity falls with the frequency of the ripple on vdd,
// because the bias loops and the decoupling hold the bias nodes against fast
// ripple. For the magnitude (s_mag, s_mag_1, s_mag_2) and the phase alike,
//   s(f) = s_hf + s_1 / (1 + j f / f_1) + s_2 / (1 + j f / f_2),  s_hf = s - s_1 - s_2,
// so that s_mag and s_phase stay the static sensitivities.
`timescale 1ns / 1ps

module gisvane_model #(
  parameter real STEP = 1.0  // turn-on update step, ns
) (
  input  logic       en,
  input  logic       gain1,
  input  logic       gain0,
  input  logic       burst,
  input  logic       tx,
  input  logic       clk,
  input  real        vdd,
  input  real        in_re,
  input  real        in_im,
  output real        out_re,
  output real        out_im,
  output logic [1:0] code,
  output logic       active,
  output logic       settled,
  output logic       ready
);

  localparam int COUNT = 58;
  localparam int SECTIONS = 2;
  localparam real PI = 3.14159265358979323846;
  localparam real SETTLED_V = 1e-12;
  localparam real RAMP_TOP = 22.0;
  localparam logic [2:0] SEQUENCER_ON = 3'b110;

  // control logic
  logic       bias_en, fol_en;
  logic [3:0] grp_on, grp_off;
  logic [4:0] ramp_count;
  logic [2:0] sequencer_state;

  control control_logic (
    .en(en), .gain1(gain1), .gain0(gain0), .burst(burst), .tx(tx), .clk(clk),
    .grp_on(grp_on), .grp_off(grp_off), .keep_on(), .keep_off(),
    .bias_en(bias_en), .park(), .lite(), .fol_en(fol_en),
    .hand_in(), .hand_out(), .ramp(ramp_count), .ready(ready)
  );

  // The sequencer has no state port, so we read its state through the hierarchy.
  assign sequencer_state = control_logic.state;

  // parameter file
  string names [COUNT];
  real   values [COUNT];
  int    given [COUNT];
  bit    loaded = 1'b0;

  real z0, vdd0;
  real t1_re [4][4], t1_im [4][4];
  real t2_re [4], t2_im [4];
  real a1, p1, phimax1, a2, p2, phimax2;
  real s_mag, s_phase;
  real s_mag_section [SECTIONS], s_phase_section [SECTIONS], f_section [SECTIONS];
  real t_delay, tau;
  real gain_re [4], gain_im [4];

  // turn-on state
  real     g_on = 0.0;
  realtime rise_time = 0.0;

  // supply state: vdd - vdd0 through each section's low-pass, and the value
  // of vdd - vdd0 held since the last update
  real     lagged [SECTIONS];
  real     held = 0.0;
  realtime held_time = 0.0;
  bit      supply_settled = 1'b1;
  real     supply_step = 1.0;
  int      supply_ticks = 0;

  // line reading, also used by the probe and the logic bench
  function automatic bit is_space(input byte c);
    return c == " " || c == 8'd9 || c == 8'd10 || c == 8'd13;
  endfunction

  function automatic int word_count(input string line);
    int count = 0;
    for (int i = 0; i < line.len(); i++)
      if (!is_space(line[i]) && (i == 0 || is_space(line[i-1]))) count++;
    return count;
  endfunction

  function automatic string word(input string line, input int index);
    int count = 0;
    int start = 0;
    for (int i = 0; i < line.len(); i++) begin
      if (!is_space(line[i]) && (i == 0 || is_space(line[i-1]))) begin
        start = i;
        count++;
      end
      if (count == index + 1 && !is_space(line[i]) && (i + 1 == line.len() || is_space(line[i+1])))
        return line.substr(start, i);
    end
    return "";
  endfunction

  function automatic bit is_digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  // sign, digits with at most one point, then an optional exponent
  function automatic bit is_number(input string text);
    int i = 0;
    int digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    end
    if (digits == 0) return 1'b0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      digits = 0;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
      if (digits == 0) return 1'b0;
    end
    return i == text.len();
  endfunction

  // NaN and infinity are found from the exponent bits, because Verilator
  // folds x != x to false.
  function automatic bit is_finite(input real value);
    logic [63:0] bits;
    bits = $realtobits(value);
    return bits[62:52] != 11'h7ff;
  endfunction

  function automatic string trimmed(input string line);
    int last = line.len() - 1;
    while (last >= 0 && is_space(line[last])) last--;
    if (last < 0) return "";
    return line.substr(0, last);
  endfunction

  function automatic string element(input int index);
    case (index)
      0: return "a";
      1: return "b";
      2: return "c";
      default: return "d";
    endcase
  endfunction

  function automatic real value_of(input string name);
    for (int i = 0; i < COUNT; i++)
      if (names[i] == name) return values[i];
    $fatal(1, "gisvane_model: no parameter slot named %s", name);
    return 0.0;
  endfunction

  // complex helpers
  task automatic cmul(input real a_re, input real a_im, input real b_re, input real b_im,
                      output real re, output real im);
    re = a_re * b_re - a_im * b_im;
    im = a_re * b_im + a_im * b_re;
  endtask

  task automatic polar(input real magnitude, input real angle, output real re, output real im);
    re = magnitude * $cos(angle);
    im = magnitude * $sin(angle);
  endtask

  // a stage's AM-AM and AM-PM
  function automatic real rapp(input real amplitude, input real asat, input real p);
    return 1.0 / (1.0 + (amplitude / asat) ** (2.0 * p)) ** (1.0 / (2.0 * p));
  endfunction

  function automatic real am_pm(input real amplitude, input real asat, input real phimax);
    real ratio;
    ratio = (amplitude / asat) ** 2;
    return phimax * ratio / (1.0 + ratio);
  endfunction

  // Report g_on as exactly 1 once the exponential has fallen below 1e-12, so that
  // the ramp stops ticking and the gain reads its full value.
  function automatic real ramp(input realtime elapsed);
    real remaining;
    if (elapsed <= t_delay * 1e9) return 0.0;
    remaining = $exp(-(elapsed * 1e-9 - t_delay) / tau);
    return remaining < 1e-12 ? 1.0 : 1.0 - remaining;
  endfunction

  // Bring each section's low-pass up to now, taking vdd as constant since the
  // last update. That is exact for the steps in which a testbench drives vdd,
  // and it does not depend on the order of a tick and a vdd change at one time.
  // While the bias is off the sections follow vdd at once.
  task automatic advance_supply;
    real elapsed, target;
    bit  running;
    elapsed = ($realtime - held_time) * 1e-9;
    target = vdd - vdd0;
    running = loaded && bias_en === 1'b1;
    supply_settled = 1'b1;
    for (int k = 0; k < SECTIONS; k++) begin
      if (running)
        lagged[k] = held + (lagged[k] - held) * $exp(-2.0 * PI * f_section[k] * elapsed);
      if (!running || (lagged[k] - target <= SETTLED_V && target - lagged[k] <= SETTLED_V)) begin
        lagged[k] = target;
      end else begin
        if (supply_settled || 0.25e9 / (2.0 * PI * f_section[k]) < supply_step)
          supply_step = 0.25e9 / (2.0 * PI * f_section[k]);
        supply_settled = 1'b0;
      end
    end
    held = target;
    held_time = $realtime;
  endtask

  // parameter names
  task automatic name_slots;
    int slot = 0;
    names[slot++] = "z0";
    names[slot++] = "vdd0";
    for (int n = 0; n < 4; n++)
      for (int e = 0; e < 4; e++) begin
        names[slot++] = $sformatf("t1_c%0d_%s_re", n, element(e));
        names[slot++] = $sformatf("t1_c%0d_%s_im", n, element(e));
      end
    for (int e = 0; e < 4; e++) begin
      names[slot++] = $sformatf("t2_%s_re", element(e));
      names[slot++] = $sformatf("t2_%s_im", element(e));
    end
    names[slot++] = "a1";
    names[slot++] = "p1";
    names[slot++] = "phimax1";
    names[slot++] = "a2";
    names[slot++] = "p2";
    names[slot++] = "phimax2";
    names[slot++] = "s_mag";
    names[slot++] = "s_phase";
    for (int k = 1; k <= SECTIONS; k++) begin
      names[slot++] = $sformatf("s_mag_%0d", k);
      names[slot++] = $sformatf("s_phase_%0d", k);
      names[slot++] = $sformatf("f_%0d", k);
    end
    names[slot++] = "t_delay";
    names[slot++] = "tau";
  endtask

  task automatic read_parameters(input string path);
    int file, number, slot;
    string line, name, text;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "gisvane_model: cannot open parameter file %s", path);
    number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      number++;
      if (word_count(line) == 0) continue;
      name = word(line, 0);
      if (name[0] == "#") continue;
      text = word(line, 1);
      if (word_count(line) != 2 || !is_number(text))
        $fatal(1, "gisvane_model: %s line %0d is not 'name number': %s", path, number, trimmed(line));
      slot = -1;
      for (int i = 0; i < COUNT; i++)
        if (names[i] == name) slot = i;
      if (slot < 0)
        $fatal(1, "gisvane_model: %s line %0d: unknown parameter %s", path, number, name);
      if (given[slot] != 0)
        $fatal(1, "gisvane_model: %s line %0d: %s given again (first on line %0d)",
               path, number, name, given[slot]);
      values[slot] = text.atoreal();
      if (!is_finite(values[slot]))
        $fatal(1, "gisvane_model: %s line %0d: %s is out of range", path, number, name);
      given[slot] = number;
    end
    $fclose(file);

    for (int i = 0; i < COUNT; i++)
      if (given[i] == 0) $fatal(1, "gisvane_model: %s has no value for %s", path, names[i]);
  endtask

  // [A B; C D] = T1(code) * T2, and G = 2 / (A + B/z0 + C*z0 + D)
  task automatic cascade(input int n);
    real a_re, a_im, b_re, b_im, c_re, c_im, d_re, d_im;
    real x_re, x_im, y_re, y_im, den_re, den_im, den_abs;

    cmul(t1_re[n][0], t1_im[n][0], t2_re[0], t2_im[0], x_re, x_im);
    cmul(t1_re[n][1], t1_im[n][1], t2_re[2], t2_im[2], y_re, y_im);
    a_re = x_re + y_re;
    a_im = x_im + y_im;
    cmul(t1_re[n][0], t1_im[n][0], t2_re[1], t2_im[1], x_re, x_im);
    cmul(t1_re[n][1], t1_im[n][1], t2_re[3], t2_im[3], y_re, y_im);
    b_re = x_re + y_re;
    b_im = x_im + y_im;
    cmul(t1_re[n][2], t1_im[n][2], t2_re[0], t2_im[0], x_re, x_im);
    cmul(t1_re[n][3], t1_im[n][3], t2_re[2], t2_im[2], y_re, y_im);
    c_re = x_re + y_re;
    c_im = x_im + y_im;
    cmul(t1_re[n][2], t1_im[n][2], t2_re[1], t2_im[1], x_re, x_im);
    cmul(t1_re[n][3], t1_im[n][3], t2_re[3], t2_im[3], y_re, y_im);
    d_re = x_re + y_re;
    d_im = x_im + y_im;

    den_re = a_re + b_re / z0 + c_re * z0 + d_re;
    den_im = a_im + b_im / z0 + c_im * z0 + d_im;
    den_abs = den_re * den_re + den_im * den_im;
    gain_re[n] = 2.0 * den_re / den_abs;
    gain_im[n] = -2.0 * den_im / den_abs;
    if (!is_finite(gain_re[n]) || !is_finite(gain_im[n]))
      $fatal(1, "gisvane_model: the cascade of code %0d has no finite gain", n);
  endtask

  initial begin : load
    string path;

    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "gisvane_model: no parameter file, give +model_params=FILE");
    name_slots();
    read_parameters(path);

    z0 = value_of("z0");
    vdd0 = value_of("vdd0");
    for (int n = 0; n < 4; n++)
      for (int e = 0; e < 4; e++) begin
        t1_re[n][e] = value_of($sformatf("t1_c%0d_%s_re", n, element(e)));
        t1_im[n][e] = value_of($sformatf("t1_c%0d_%s_im", n, element(e)));
      end
    for (int e = 0; e < 4; e++) begin
      t2_re[e] = value_of($sformatf("t2_%s_re", element(e)));
      t2_im[e] = value_of($sformatf("t2_%s_im", element(e)));
    end
    a1 = value_of("a1");
    p1 = value_of("p1");
    phimax1 = value_of("phimax1");
    a2 = value_of("a2");
    p2 = value_of("p2");
    phimax2 = value_of("phimax2");
    s_mag = value_of("s_mag");
    s_phase = value_of("s_phase");
    for (int k = 0; k < SECTIONS; k++) begin
      s_mag_section[k] = value_of($sformatf("s_mag_%0d", k + 1));
      s_phase_section[k] = value_of($sformatf("s_phase_%0d", k + 1));
      f_section[k] = value_of($sformatf("f_%0d", k + 1));
      if (!(f_section[k] > 0.0))
        $fatal(1, "gisvane_model: %s needs f_%0d above 0", path, k + 1);
    end
    t_delay = value_of("t_delay");
    tau = value_of("tau");
    if (!(z0 > 0.0 && a1 > 0.0 && p1 > 0.0 && a2 > 0.0 && p2 > 0.0 && tau > 0.0 && t_delay >= 0.0))
      $fatal(1, "gisvane_model: %s needs z0, a1, p1, a2, p2 and tau above 0 and t_delay at least 0", path);

    for (int n = 0; n < 4; n++) cascade(n);
    loaded = 1'b1;
  end

  // Both edges are named because Verilator takes a plain @(bias_en) whose body
  // does not read bias_en as combinational logic and never runs it.
  always @(posedge bias_en, negedge bias_en) begin
    g_on = 0.0;
    rise_time = $realtime;
  end

  // Tick every STEP while enabled and not yet fully on. rise_time is read only
  // after the delay, so the order against the edge block above does not matter.
  always begin : turn_on
    wait (bias_en === 1'b1 && g_on < 1.0);
    #(STEP);
    if (bias_en === 1'b1) g_on = ramp($realtime - rise_time);
  end

  // Tick four times in the time constant of the fastest section that still
  // moves, so that the output follows the sections while vdd is still.
  always begin : supply_tick
    wait (supply_settled == 1'b0);
    #(supply_step);
    supply_ticks++;
  end

  // Stage 2's gain follows its gm, and the burst ramp is linear in current, so
  // the stage-2 factor goes as the square root of the ramp count. A parked
  // stage 2 passes nothing. An unknown mode or ramp gives zero as well.
  function automatic real stage2_factor(input logic mode, input logic follower, input logic [4:0] count);
    if (mode === 1'b0) return 1.0;
    if (mode !== 1'b1 || follower !== 1'b1 || (^count) === 1'bx) return 0.0;
    return $sqrt(count / RAMP_TOP);
  endfunction

  // An illegal group pattern with bias_en high, none on included, gives zero
  // output, code 0 and active low, while settled still follows the bias turn-on.
  always @(bias_en, grp_on, burst, fol_en, ramp_count, sequencer_state, vdd, in_re, in_im, g_on, loaded,
           supply_ticks) begin : envelope
    logic [1:0] level;
    logic       legal, steady;
    real        amplitude, supply, magnitude, phase, drive, k_re, k_im, u_re, u_im, w_re, w_im, v_re, v_im;

    advance_supply();

    legal = 1'b1;
    level = 2'd0;
    case (grp_on)
      4'b0001: level = 2'd0;
      4'b0011: level = 2'd1;
      4'b0111: level = 2'd2;
      4'b1111: level = 2'd3;
      default: legal = 1'b0;
    endcase

    steady = burst === 1'b0 || (burst === 1'b1 && sequencer_state === SEQUENCER_ON);
    active = loaded && bias_en === 1'b1 && legal;
    settled = loaded && bias_en === 1'b1 && g_on >= 0.99 && steady;
    code = active ? level : 2'd0;
    drive = stage2_factor(burst, fol_en, ramp_count);

    if (active) begin
      // stage 1
      amplitude = $sqrt(in_re * in_re + in_im * in_im);
      polar(rapp(amplitude, a1, p1), am_pm(amplitude, a1, phimax1), k_re, k_im);
      cmul(in_re, in_im, k_re, k_im, u_re, u_im);

      // code gain and supply, each section taking back its share of the
      // ripple that its low-pass has not passed
      supply = vdd - vdd0;
      magnitude = s_mag * supply;
      phase = s_phase * supply;
      for (int k = 0; k < SECTIONS; k++) begin
        magnitude -= s_mag_section[k] * (supply - lagged[k]);
        phase -= s_phase_section[k] * (supply - lagged[k]);
      end
      polar(1.0 + magnitude, phase, k_re, k_im);
      cmul(u_re, u_im, k_re, k_im, w_re, w_im);
      cmul(gain_re[level], gain_im[level], w_re, w_im, v_re, v_im);

      // stage 2
      amplitude = $sqrt(v_re * v_re + v_im * v_im);
      polar(drive * g_on * rapp(amplitude, a2, p2), am_pm(amplitude, a2, phimax2), k_re, k_im);
      cmul(v_re, v_im, k_re, k_im, out_re, out_im);
    end else begin
      out_re = 0.0;
      out_im = 0.0;
    end
  end

endmodule
