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

  // State vector
  // CONSTANT stays at 1, so that the pump current and the band's offset enter as matrix terms.
  localparam int VCP = 0;
  localparam int VZERO = 1;
  localparam int VCTRL = 2;
  localparam int VTUNE = 3;
  localparam int CYCLES = 4;
  localparam int CONSTANT = 5;
  localparam int STATES = 6;

  localparam int MAX_POINTS = 64;
  localparam int MAX_SWITCH = 256;
  localparam int TAYLOR_TERMS = 14;

  // Pump steps are short enough that the output voltage moves a few mV on
  // the flat part of the pump's curve, where its current is linearised.
  localparam real PUMP_STEP_S = 0.5e-9;
  localparam real IDLE_STEP_S = 20e-9;

  `include "tulsyn_loop_params.svh"

  // Parameters from the block runs
  real vdd, ref_hz, reset_pulse, divider_delay;
  real c1, r2, c2, r3, c3, buffer_pole;
  int  divide, pump_points;
  real pump_v [MAX_POINTS];
  real up_on_a [MAX_POINTS];
  real dn_on_a [MAX_POINTS];
  real off_a [MAX_POINTS];
  // Switching charge: the transistors' pump current over one reference period
  // after a PFD event with equal edges, less the tables' current for the same
  // ideal pulses, as charges at times after the event
  int  switch_points;
  real switch_t [MAX_SWITCH];
  real switch_q [MAX_SWITCH];
  real band_v;
  real band_f0 [8];
  real band_kvco [8];
  bit  band_known [8];

  // Loop state at time state_s, cycles counted since the last update
  real x [STATES];
  real state_s;
  real cycles;
  logic up, dn;
  real reset_end_s;

  // Switching charge still to come from the last PFD event
  real switch_start_s;
  int  switch_next;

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
    switch_points = int'(need("switch_points"));
    if (real'(switch_points) != need("switch_points") || switch_points < 0 || switch_points > MAX_SWITCH)
      $fatal(1, "loop model: switch_points must be a whole number from 0 to %0d", MAX_SWITCH);
    for (int index = 0; index < switch_points; index++) begin
      switch_t[index] = need($sformatf("switch_t_s_%0d", index));
      switch_q[index] = need($sformatf("switch_q_c_%0d", index));
      if (switch_t[index] < 0 || (index > 0 && !(switch_t[index] > switch_t[index - 1])))
        $fatal(1, "loop model: switch_t_s_%0d is negative or does not rise", index);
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
  function automatic void build_matrix();
    real current, slope, wp;
    for (int row = 0; row < STATES; row++)
      for (int column = 0; column < STATES; column++)
        m[row][column] = 0.0;

    // dvtune/dt = 2 pi fp (vctrl - vtune)
    wp = 2.0 * 3.14159265358979323846 * buffer_pole;
    m[VTUNE][VCTRL] = wp;
    m[VTUNE][VTUNE] = -wp;

    if (!test_en) begin
      if (en) pump_current(x[VCP], current, slope);
      else begin
        current = 0.0;
        slope = 0.0;
      end

      // C1 dvcp/dt = i(vcp) - (vcp - vzero) / R2 - (vcp - vctrl) / R3
      m[VCP][VCP] = -(1.0 / r2 + 1.0 / r3) / c1 + slope / c1;
      m[VCP][VZERO] = 1.0 / (r2 * c1);
      m[VCP][VCTRL] = 1.0 / (r3 * c1);
      m[VCP][CONSTANT] = (current - slope * x[VCP]) / c1;

      // C2 dvzero/dt = (vcp - vzero) / R2
      m[VZERO][VCP] = 1.0 / (r2 * c2);
      m[VZERO][VZERO] = -1.0 / (r2 * c2);

      // C3 dvctrl/dt = (vcp - vctrl) / R3
      m[VCTRL][VCP] = 1.0 / (r3 * c3);
      m[VCTRL][VCTRL] = -1.0 / (r3 * c3);
    end

    // dcycles/dt = f0 + Kvco (vtune - band_v)
    if (en && dividers_run && band_known[band]) begin
      m[CYCLES][VTUNE] = band_kvco[band];
      m[CYCLES][CONSTANT] = band_f0[band] - band_kvco[band] * band_v;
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
      x[CYCLES] = 0.0;
      x[CONSTANT] = 1.0;
      propagate(h, next);
      for (int row = 0; row < STATES; row++) x[row] = next[row];
      cycles += x[CYCLES];
      x[CYCLES] = 0.0;
    end
    state_s = now_s();
    if (test_en) begin
      x[VCP] = vtest;
      x[VZERO] = vtest;
      x[VCTRL] = vtest;
    end
    vctrl = x[VCTRL];
    vco_hz = (en && band_known[band]) ? band_hz(int'(band), x[VTUNE]) : 0.0;
  endfunction

  // Time at which the divider's count reaches its next half period, before horizon_s
  function automatic real crossing_s(input real horizon_s);
    real target, h, step, next [STATES];
    target = (half_periods + 1) * divide / 2.0 - cycles;
    build_matrix();
    x[CYCLES] = 0.0;
    x[CONSTANT] = 1.0;
    h = target / (m[CYCLES][VTUNE] * x[VTUNE] + m[CYCLES][CONSTANT]);
    if (h < 0) h = 0;
    for (int iteration = 0; iteration < 30; iteration++) begin
      if (state_s + h > horizon_s + 1e-9) return -1.0;
      propagate(h, next);
      step = (target - next[CYCLES]) / (m[CYCLES][VTUNE] * next[VTUNE] + m[CYCLES][CONSTANT]);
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
    if (switch_next < switch_points && switch_start_s + switch_t[switch_next] < horizon)
      horizon = switch_start_s + switch_t[switch_next];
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
    inject_switch_charge(0);
    reschedule();
  endtask

  // Put the switching charge that is due on C1, or all that is left when a
  // new PFD event comes before the last one's period has ended
  function automatic void inject_switch_charge(input bit all);
    while (switch_next < switch_points &&
           (all || state_s >= switch_start_s + switch_t[switch_next] - 1e-16)) begin
      x[VCP] += switch_q[switch_next] / c1;
      switch_next++;
    end
    vctrl = x[VCTRL];
  endfunction

  function automatic void drop_switch_charge();
    switch_next = switch_points;
  endfunction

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
    if (up && dn && reset_end_s < 0) begin
      reset_end_s = state_s + reset_pulse;
      // Start the switching charge at the later edge, where the reset begins
      inject_switch_charge(1);
      switch_start_s = state_s;
      switch_next = 0;
      inject_switch_charge(0);
    end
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
    x[CYCLES] = 0.0;
    x[CONSTANT] = 1.0;
    up = 0;
    dn = 0;
    reset_end_s = -1.0;
    switch_start_s = 0.0;
    drop_switch_charge();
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
      drop_switch_charge();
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
