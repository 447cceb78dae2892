// Loop model of tulsyn
`timescale 1ps/1fs

module tulsyn_loop (
  input  logic       ref_clk,
  input  logic       en,
  input  logic       test_en,
  input  logic [2:0] band,
  input  real        vtest,
  output logic       div_out,
  output real        vctrl,
  output real        vco_hz
);

  localparam int STATES = 6;
  localparam int MAX_POINTS = 64;
  localparam int TAYLOR_TERMS = 14;

  // Pump steps are short enough that the output voltage moves a few mV on
  // the flat part of the pump's curve, where its current is linearised.
  localparam real PUMP_STEP_S = 0.5e-9;
  localparam real IDLE_STEP_S = 20e-9;

  // Parameters from the block runs
  real param [string];
  real vdd, ref_hz, reset_pulse, divider_delay;
  real c1, r2, c2, r3, c3, buffer_pole;
  int  divide, pump_points;
  real pump_v [MAX_POINTS];
  real up_on_a [MAX_POINTS];
  real dn_on_a [MAX_POINTS];
  real off_a [MAX_POINTS];
  real band_v;
  real band_f0 [8];
  real band_kvco [8];
  bit  band_known [8];

  // Loop state at time state_s: vcp, zero, vctrl, vtune, cycles since the last update, 1
  real x [STATES];
  real state_s;
  real cycles;
  logic up, dn;
  real reset_end_s;

  // Release sequencer
  logic released, dividers_run;
  int  enable_edges, test_edges;
  logic test_seen;

  // Divider
  int  half_periods;
  logic divider_state;
  int  divider_generation;

  // Scheduler
  bit  ready;
  int  generation;
  real wake_s;
  bit  wake_crossing;

  // Scratch matrices
  real m [STATES][STATES];
  real e [STATES][STATES];
  real term [STATES][STATES];
  real product [STATES][STATES];

  // Hold $realtime in a variable before scaling it: Verilator drops the
  // fraction of a picosecond from $realtime * 1e-12.
  function automatic real now_s();
    real picoseconds = $realtime;
    return picoseconds * 1e-12;
  endfunction

  // Read the parameter file
  // A number is a sign, digits with at most one point, and an optional
  // exponent with a sign and digits; nothing else may follow.
  function automatic bit number_token(input string token, output real value);
    int index, digits, exponent_digits;
    index = 0;
    digits = 0;
    exponent_digits = 0;
    if (index < token.len() && (token.getc(index) == "+" || token.getc(index) == "-")) index++;
    while (index < token.len() && token.getc(index) >= "0" && token.getc(index) <= "9") begin
      index++;
      digits++;
    end
    if (index < token.len() && token.getc(index) == ".") begin
      index++;
      while (index < token.len() && token.getc(index) >= "0" && token.getc(index) <= "9") begin
        index++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (index < token.len() && (token.getc(index) == "e" || token.getc(index) == "E")) begin
      index++;
      if (index < token.len() && (token.getc(index) == "+" || token.getc(index) == "-")) index++;
      while (index < token.len() && token.getc(index) >= "0" && token.getc(index) <= "9") begin
        index++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 0;
    end
    if (index != token.len()) return 0;
    return $sscanf(token, "%f", value) == 1;
  endfunction

  function automatic void read_params(input string path);
    int file, line_number, count;
    string line, tokens [$], token;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "loop model: cannot open the parameter file %s", path);
    line_number = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;
      tokens.delete();
      token = "";
      for (int index = 0; index < line.len(); index++) begin
        byte character = line.getc(index);
        if (character == " " || character == "\t" || character == "\n" || character == "\r") begin
          if (token.len() > 0) tokens.push_back(token);
          token = "";
        end else begin
          token = {token, string'(character)};
        end
      end
      if (token.len() > 0) tokens.push_back(token);
      if (tokens.size() == 0 || tokens[0].getc(0) == "#") continue;
      if (tokens.size() != 2 || !number_token(tokens[1], value))
        $fatal(1, "loop model: %s line %0d is not 'name number': %s", path, line_number, line);
      if (param.exists(tokens[0]))
        $fatal(1, "loop model: %s line %0d sets %s twice", path, line_number, tokens[0]);
      param[tokens[0]] = value;
    end
    $fclose(file);
    if (line_number == 0) $fatal(1, "loop model: the parameter file %s is empty", path);
  endfunction

  function automatic real need(input string name);
    if (!param.exists(name)) $fatal(1, "loop model: the parameter file has no %s", name);
    return param[name];
  endfunction

  function automatic real positive(input string name);
    real value = need(name);
    if (!(value > 0)) $fatal(1, "loop model: %s must be positive, not %g", name, value);
    return value;
  endfunction

  function automatic void load_params(input string path);
    read_params(path);
    vdd = positive("vdd_v");
    ref_hz = positive("ref_hz");
    divide = int'(positive("divide"));
    if (real'(divide) != need("divide")) $fatal(1, "loop model: divide must be a whole number");
    reset_pulse = positive("reset_pulse_s");
    divider_delay = positive("divider_delay_s");
    c1 = positive("c1_f");
    r2 = positive("r2_ohm");
    c2 = positive("c2_f");
    r3 = positive("r3_ohm");
    c3 = positive("c3_f");
    buffer_pole = positive("buffer_pole_hz");
    pump_points = int'(positive("pump_points"));
    if (real'(pump_points) != need("pump_points")) $fatal(1, "loop model: pump_points must be a whole number");
    if (pump_points < 2 || pump_points > MAX_POINTS)
      $fatal(1, "loop model: pump_points must be 2 to %0d", MAX_POINTS);
    for (int index = 0; index < pump_points; index++) begin
      pump_v[index] = need($sformatf("pump_v_%0d", index));
      up_on_a[index] = need($sformatf("up_on_a_%0d", index));
      dn_on_a[index] = need($sformatf("dn_on_a_%0d", index));
      off_a[index] = need($sformatf("off_a_%0d", index));
      if (index > 0 && !(pump_v[index] > pump_v[index - 1]))
        $fatal(1, "loop model: pump_v_%0d does not rise", index);
    end
    band_v = need("band_v");
    for (int code = 0; code < 8; code++) begin
      string f0_name = $sformatf("band_%0d_hz", code);
      string kvco_name = $sformatf("band_%0d_kvco_hz_per_v", code);
      band_known[code] = param.exists(f0_name);
      if (band_known[code]) begin
        band_f0[code] = positive(f0_name);
        band_kvco[code] = positive(kvco_name);
      end else if (param.exists(kvco_name)) begin
        $fatal(1, "loop model: %s without %s", kvco_name, f0_name);
      end
    end
  endfunction

  // VCO frequency of a band against the control voltage
  function automatic real band_hz(input int code, input real volts);
    if (code < 0 || code > 7 || !band_known[code])
      $fatal(1, "loop model: the parameter file has no band %0d", code);
    return band_f0[code] + band_kvco[code] * (volts - band_v);
  endfunction

  // Pump current into the filter, and its slope, at the output voltage
  function automatic void pump_current(input real volts, output real current, output real slope);
    int low;
    real fraction, up_a, dn_a, off, up_slope, dn_slope, off_slope, span;
    low = 0;
    while (low < pump_points - 2 && volts > pump_v[low + 1]) low++;
    span = pump_v[low + 1] - pump_v[low];
    fraction = (volts - pump_v[low]) / span;
    up_slope = (up_on_a[low + 1] - up_on_a[low]) / span;
    dn_slope = (dn_on_a[low + 1] - dn_on_a[low]) / span;
    off_slope = (off_a[low + 1] - off_a[low]) / span;
    up_a = up_on_a[low] + fraction * (up_on_a[low + 1] - up_on_a[low]);
    dn_a = dn_on_a[low] + fraction * (dn_on_a[low + 1] - dn_on_a[low]);
    off = off_a[low] + fraction * (off_a[low + 1] - off_a[low]);

    // Superpose the legs: each table holds the other leg's off current
    if (up && dn) begin
      current = up_a + dn_a - off;
      slope = up_slope + dn_slope - off_slope;
    end else if (up) begin
      current = up_a;
      slope = up_slope;
    end else if (dn) begin
      current = dn_a;
      slope = dn_slope;
    end else begin
      current = off;
      slope = off_slope;
    end
  endfunction

  // Build the state matrix for the present inputs
  //   C1 dvcp/dt = i(vcp) - (vcp - vzero) / R2 - (vcp - vctrl) / R3
  //   C2 dvzero/dt = (vcp - vzero) / R2
  //   C3 dvctrl/dt = (vcp - vctrl) / R3
  //   dvtune/dt = 2 pi fp (vctrl - vtune)
  //   dcycles/dt = f0 + Kvco (vtune - band_v)
  function automatic void build_matrix();
    real current, slope, wp;
    for (int row = 0; row < STATES; row++)
      for (int column = 0; column < STATES; column++)
        m[row][column] = 0.0;
    wp = 2.0 * 3.14159265358979323846 * buffer_pole;
    m[3][2] = wp;
    m[3][3] = -wp;
    if (!test_en) begin
      if (en) pump_current(x[0], current, slope);
      else begin
        current = 0.0;
        slope = 0.0;
      end
      m[0][0] = -(1.0 / r2 + 1.0 / r3) / c1 + slope / c1;
      m[0][1] = 1.0 / (r2 * c1);
      m[0][2] = 1.0 / (r3 * c1);
      m[0][5] = (current - slope * x[0]) / c1;
      m[1][0] = 1.0 / (r2 * c2);
      m[1][1] = -1.0 / (r2 * c2);
      m[2][0] = 1.0 / (r3 * c3);
      m[2][2] = -1.0 / (r3 * c3);
    end
    if (en && dividers_run && band_known[band]) begin
      m[4][3] = band_kvco[band];
      m[4][5] = band_f0[band] - band_kvco[band] * band_v;
    end
  endfunction

  // exp(m h) by scaling and squaring of its Taylor series
  function automatic void exponential(input real h);
    real norm, row_sum, scale;
    int squarings;
    norm = 0.0;
    for (int row = 0; row < STATES; row++) begin
      row_sum = 0.0;
      for (int column = 0; column < STATES; column++) row_sum += (m[row][column] < 0 ? -m[row][column] : m[row][column]);
      if (row_sum * h > norm) norm = row_sum * h;
    end
    squarings = 0;
    while (norm > 0.5) begin
      norm /= 2.0;
      squarings++;
    end
    scale = h / (2.0 ** squarings);
    for (int row = 0; row < STATES; row++)
      for (int column = 0; column < STATES; column++) begin
        e[row][column] = (row == column) ? 1.0 : 0.0;
        term[row][column] = e[row][column];
      end
    for (int k = 1; k <= TAYLOR_TERMS; k++) begin
      for (int row = 0; row < STATES; row++)
        for (int column = 0; column < STATES; column++) begin
          real sum = 0.0;
          for (int inner = 0; inner < STATES; inner++) sum += term[row][inner] * m[inner][column];
          product[row][column] = sum * scale / k;
        end
      for (int row = 0; row < STATES; row++)
        for (int column = 0; column < STATES; column++) begin
          term[row][column] = product[row][column];
          e[row][column] += term[row][column];
        end
    end
    repeat (squarings) begin
      for (int row = 0; row < STATES; row++)
        for (int column = 0; column < STATES; column++) begin
          real sum = 0.0;
          for (int inner = 0; inner < STATES; inner++) sum += e[row][inner] * e[inner][column];
          product[row][column] = sum;
        end
      // Copy element by element: Verilator 5.032 rejects a whole unpacked real array
      for (int row = 0; row < STATES; row++)
        for (int column = 0; column < STATES; column++) e[row][column] = product[row][column];
    end
  endfunction

  // State after h seconds with the present inputs, without keeping it
  function automatic void propagate(input real h, output real next [STATES]);
    exponential(h);
    for (int row = 0; row < STATES; row++) begin
      real sum = 0.0;
      for (int column = 0; column < STATES; column++) sum += e[row][column] * x[column];
      next[row] = sum;
    end
  endfunction

  // Exact update to the present time
  function automatic void advance();
    real next [STATES];
    real h;
    if (!ready) return;
    h = now_s() - state_s;
    if (h > 0) begin
      build_matrix();
      x[4] = 0.0;
      x[5] = 1.0;
      propagate(h, next);
      for (int row = 0; row < STATES; row++) x[row] = next[row];
      cycles += x[4];
      x[4] = 0.0;
    end
    state_s = now_s();
    if (test_en) begin
      x[0] = vtest;
      x[1] = vtest;
      x[2] = vtest;
    end
    vctrl = x[2];
    vco_hz = (en && band_known[band]) ? band_hz(int'(band), x[3]) : 0.0;
  endfunction

  // Time at which the divider's count reaches its next half period, before horizon_s
  function automatic real crossing_s(input real horizon_s);
    real target, h, step, next [STATES];
    target = (half_periods + 1) * divide / 2.0 - cycles;
    build_matrix();
    x[4] = 0.0;
    x[5] = 1.0;
    h = target / (m[4][3] * x[3] + m[4][5]);
    if (h < 0) h = 0;
    for (int iteration = 0; iteration < 30; iteration++) begin
      if (state_s + h > horizon_s + 1e-9) return -1.0;
      propagate(h, next);
      step = (target - next[4]) / (m[4][3] * next[3] + m[4][5]);
      h += step;
      if (h < 0) begin
        h = 0;
        break;
      end
      if (step < 1e-17 && step > -1e-17) break;
    end
    if (state_s + h > horizon_s) return -1.0;
    return state_s + h;
  endfunction

  // Next internal event: a divider edge, the end of the PFD's reset, or a step
  task automatic reschedule();
    real horizon, crossing;
    if (!ready) return;
    horizon = state_s + ((up || dn) ? PUMP_STEP_S : IDLE_STEP_S);
    if (reset_end_s >= 0 && reset_end_s < horizon) horizon = reset_end_s;
    wake_crossing = 0;
    wake_s = horizon;
    if (en && dividers_run && band_known[band]) begin
      crossing = crossing_s(horizon);
      if (crossing >= 0) begin
        wake_s = crossing;
        wake_crossing = 1;
      end
    end
    generation++;
    wake_after(wake_s - state_s, generation);
  endtask

  task automatic wake_after(input real delay_s, input int tag);
    fork
      begin
        #(delay_s * 1e12);
        if (tag == generation) wake();
      end
    join_none
  endtask

  task automatic set_divider_output(input logic level, input int tag);
    fork
      begin
        #(divider_delay * 1e12);
        if (tag == divider_generation) div_out = level;
      end
    join_none
  endtask

  task automatic wake();
    advance();
    if (wake_crossing) begin
      half_periods++;
      // The count reaches N for the first rising edge after release, as the
      // transistor dividers do, then toggles every N/2
      divider_state = (half_periods >= 2) && (half_periods % 2 == 0);
      set_divider_output(divider_state, divider_generation);
    end
    if (reset_end_s >= 0 && state_s >= reset_end_s - 1e-16) begin
      up = 0;
      dn = 0;
      reset_end_s = -1.0;
    end
    reschedule();
  endtask

  function automatic void reset_dividers();
    cycles = 0.0;
    half_periods = 0;
    divider_state = 0;
    divider_generation++;
    div_out = 0;
  endfunction

  function automatic void pfd_set(input bit is_up);
    if (!ready || !released || !dividers_run || test_en || !en) return;
    if (is_up) up = 1;
    else dn = 1;
    if (up && dn && reset_end_s < 0) reset_end_s = state_s + reset_pulse;
  endfunction

  // Start from the state that a long hold at vtest leaves
  // A part whose en is already high at time 0 starts released, as after a
  // long enable; the pins are read once every process has set them.
  initial begin
    string path;
    ready = 0;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "loop model: give the parameter file as +params=PATH");
    load_params(path);
    #0;
    state_s = now_s();
    cycles = 0.0;
    for (int index = 0; index < STATES; index++) x[index] = vtest;
    x[4] = 0.0;
    x[5] = 1.0;
    up = 0;
    dn = 0;
    reset_end_s = -1.0;
    generation = 0;
    divider_generation = 0;
    reset_dividers();
    released = (en == 1);
    dividers_run = released;
    enable_edges = 0;
    test_edges = 0;
    test_seen = (test_en == 1);
    ready = 1;
    check_band();
    advance();
    reschedule();
  end

  // Stop on a band that the parameter file lacks while the VCO runs
  function automatic void check_band();
    if (en && !band_known[band])
      $fatal(1, "loop model: band %0d is selected but the parameter file has no band %0d", band, band);
  endfunction

  // Reference edge: PFD, then the release sequencer
  always @(posedge ref_clk) if (ready) begin
    advance();
    pfd_set(1);
    if (en && !released) begin
      enable_edges++;
      if (enable_edges >= 8) begin
        released = 1;
        reset_dividers();
        dividers_run = 1;
      end
    end else if (en && released && !test_en && !dividers_run) begin
      test_edges++;
      if (test_edges >= 2) begin
        reset_dividers();
        dividers_run = 1;
      end
    end
    reschedule();
  end

  always @(posedge div_out) if (ready) begin
    advance();
    pfd_set(0);
    reschedule();
  end

  // Mode pins
  always @(en or test_en or band or vtest) if (ready) begin
    check_band();
    advance();
    if (!en) begin
      released = 0;
      dividers_run = 0;
      enable_edges = 0;
      reset_dividers();
    end
    if (!en || test_en) begin
      up = 0;
      dn = 0;
      reset_end_s = -1.0;
    end
    if (test_en) begin
      test_seen = 1;
    end else if (test_seen) begin
      // Hold the dividers in reset until the second reference edge
      test_seen = 0;
      test_edges = 0;
      dividers_run = 0;
      reset_dividers();
    end
    advance();
    reschedule();
  end

endmodule
