// tulsyn control logic testbench
`timescale 1ns / 1ps

module tulsyn_ctrl_tb;

  localparam real REF_HZ = 25.0e6;
  localparam real REF_NS = 1.0e9 / REF_HZ;
  localparam int DIVIDE = 40;
  localparam real TARGET_HZ = 1.0e9;
  localparam real VTEST = 0.9;
  localparam real CONTROL_LOW_V = 0.5;
  localparam real CONTROL_HIGH_V = 1.2;
  localparam int TEST_WINDOW = 7;
  localparam int LOCK_WINDOW = 8;
  localparam int TOLERANCE = 1;
  localparam real SETTLE_NS = 10000.0;
  localparam int LOCK_WINDOWS = 4;

  localparam logic [1:0] ADDR_CONTROL = 2'd0;
  localparam logic [1:0] ADDR_BAND = 2'd1;
  localparam logic [1:0] ADDR_COUNTER = 2'd2;
  localparam logic [1:0] ADDR_STATUS = 2'd3;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [1:0]  reg_addr = ADDR_STATUS;
  logic [15:0] reg_wdata = 16'h0000;
  logic        reg_write = 1'b0;
  logic [15:0] reg_rdata;
  logic        div_out;
  logic        en;
  logic        test_en;
  logic [2:0]  band;
  logic        lock;
  real         vtest = VTEST;
  real         vctrl;
  real         vco_hz;

  int failures = 0;
  int lock_rises = 0;

  tulsyn_ctrl ctrl (.*);

  tulsyn_loop loop (
    .ref_clk, .en, .test_en, .band, .vtest, .div_out, .vctrl, .vco_hz
  );

  always #(REF_NS / 2.0) ref_clk = !ref_clk;

  always @(posedge lock) lock_rises++;

  // Stop a run that hangs
  initial begin
    #2ms;
    $fatal(1, "testbench: time limit reached");
  end

  task automatic check(input bit ok, input string what);
    if (ok) begin
      $display("check %s: pass", what);
    end else begin
      failures++;
      $display("check %s: FAIL", what);
    end
  endtask

  // Register access on the falling edge, away from the controller's clock
  task automatic write_register(input logic [1:0] address, input logic [15:0] data,
                                output realtime taken);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(posedge ref_clk);
    taken = $realtime;
    @(negedge ref_clk);
    reg_write = 1'b0;
    reg_addr = ADDR_STATUS;
  endtask

  task automatic read_register(input logic [1:0] address, output logic [15:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    #1;
    data = reg_rdata;
    reg_addr = ADDR_STATUS;
  endtask

  // Wait on the status register or on lock, up to a limit
  task automatic wait_valid(input realtime limit_ns, output realtime seen);
    seen = -1.0;
    while ($realtime < limit_ns) begin
      @(posedge ref_clk);
      #1;
      if (reg_rdata[14]) begin
        seen = $realtime - 1.0;
        return;
      end
    end
  endtask

  task automatic wait_lock(input logic level, input realtime limit_ns, output realtime seen);
    seen = -1.0;
    while ($realtime < limit_ns) begin
      @(posedge ref_clk);
      #1;
      if (lock == level) begin
        seen = $realtime - 1.0;
        return;
      end
    end
  endtask

  function automatic real expected_count(input int window, input real hz);
    return real'(1 << window) * hz / (DIVIDE * REF_HZ);
  endfunction

  function automatic bit reachable(input int code);
    return loop.band_hz(code, CONTROL_LOW_V) <= TARGET_HZ && loop.band_hz(code, CONTROL_HIGH_V) >= TARGET_HZ;
  endfunction

  // 1 GHz out of the band's whole control range by more than twice the tolerance
  function automatic bit out_of_reach(input int code);
    real margin = 2.0 * TOLERANCE / real'(1 << LOCK_WINDOW);
    return loop.band_hz(code, loop.vdd) < TARGET_HZ * (1.0 - margin)
        || loop.band_hz(code, 0.0) > TARGET_HZ * (1.0 + margin);
  endfunction

  // Lock after a change: not before four windows, and within the settling time and five windows
  task automatic check_lock_after(input realtime start, input string what);
    realtime window_ns = real'(1 << LOCK_WINDOW) * REF_NS;
    realtime seen;
    wait_lock(1'b1, start + SETTLE_NS + 5 * window_ns, seen);
    if (seen < 0) begin
      check(0, $sformatf("%s: lock asserts within %.1f us", what, (SETTLE_NS + 5 * window_ns) / 1e3));
      return;
    end
    check(1, $sformatf("%s: lock asserts %.2f us after the write (vctrl %.3f V, VCO %.4f GHz)",
                       what, (seen - start) / 1e3, vctrl, vco_hz / 1e9));
    check(seen - start >= LOCK_WINDOWS * window_ns,
          $sformatf("%s: lock waits for %0d windows (%.2f us)", what, LOCK_WINDOWS,
                    LOCK_WINDOWS * window_ns / 1e3));
    check(vco_hz > TARGET_HZ * (1.0 - TOLERANCE / real'(1 << LOCK_WINDOW))
          && vco_hz < TARGET_HZ * (1.0 + TOLERANCE / real'(1 << LOCK_WINDOW)),
          $sformatf("%s: VCO within the tolerance of 1 GHz at lock (%.0f ppm)",
                    what, (vco_hz / TARGET_HZ - 1.0) * 1e6));
  endtask

  initial begin
    logic [15:0] data;
    realtime taken, seen, window_ns, limit;
    int lock_band, neighbour, far_band, rises;
    real error, nearest;

    // Reset
    $display("testbench: reset");
    #5 rst_n = 1'b0;
    repeat (4) @(posedge ref_clk);
    #3 rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    #3;

    // (a) Outputs and registers after reset
    check(en === 1'b0 && test_en === 1'b0 && band === 3'd0 && lock === 1'b0,
          $sformatf("(a) outputs after reset en=%b test_en=%b band=%0d lock=%b", en, test_en, band, lock));
    read_register(ADDR_CONTROL, data);
    check(data === 16'h0000, $sformatf("(a) CONTROL reads 0x%04h after reset", data));
    read_register(ADDR_BAND, data);
    check(data === 16'h0000, $sformatf("(a) BAND reads 0x%04h after reset", data));
    read_register(ADDR_COUNTER, data);
    check(data === 16'h001a, $sformatf("(a) COUNTER reads 0x%04h after reset (window 10, tolerance 1)", data));
    read_register(ADDR_STATUS, data);
    check(data === 16'h0000, $sformatf("(a) STATUS reads 0x%04h after reset", data));
    write_register(ADDR_COUNTER, 16'h0013, taken);
    read_register(ADDR_COUNTER, data);
    check(data[3:0] == 4'd5, $sformatf("(a) window 3 is raised to %0d", data[3:0]));
    write_register(ADDR_COUNTER, 16'h001f, taken);
    read_register(ADDR_COUNTER, data);
    check(data[3:0] == 4'd12, $sformatf("(a) window 15 is lowered to %0d", data[3:0]));

    // (b) Counts in test mode, every band
    $display("testbench: test mode, vtest %.2f V, window 2^%0d", VTEST, TEST_WINDOW);
    window_ns = real'(1 << TEST_WINDOW) * REF_NS;
    write_register(ADDR_COUNTER, 16'((TOLERANCE << 4) | TEST_WINDOW), taken);
    write_register(ADDR_CONTROL, 16'h0003, taken);
    repeat (20) @(posedge ref_clk);
    rises = lock_rises;
    for (int code = 0; code < 8; code++) begin
      write_register(ADDR_BAND, 16'(code), taken);
      wait_valid(taken + window_ns + 8 * REF_NS, seen);
      if (seen < 0) begin
        check(0, $sformatf("(b) band %0d: count_valid rises", code));
        continue;
      end
      check(seen - taken >= window_ns - 0.5 && seen - taken <= window_ns + REF_NS + 0.5,
            $sformatf("(b) band %0d: count_valid rises %.0f reference cycles after the write",
                      code, (seen - taken) / REF_NS));
      read_register(ADDR_STATUS, data);
      error = real'(data[12:0]) - expected_count(TEST_WINDOW, loop.band_hz(code, VTEST));
      check(error >= -1.0 && error <= 1.0,
            $sformatf("(b) band %0d: COUNT %0d against %.2f from %.4f GHz", code, data[12:0],
                      expected_count(TEST_WINDOW, loop.band_hz(code, VTEST)), loop.band_hz(code, VTEST) / 1e9));
    end
    check(lock_rises == rises && lock === 1'b0, "(b) lock stays low in test mode");

    // (c) Lock in the band nearest 1 GHz
    lock_band = 0;
    nearest = 1.0e99;
    for (int code = 0; code < 8; code++) begin
      error = loop.band_hz(code, VTEST) - TARGET_HZ;
      if (error < 0) error = -error;
      if (error < nearest) begin
        nearest = error;
        lock_band = code;
      end
    end
    $display("testbench: closed loop in band %0d, window 2^%0d", lock_band, LOCK_WINDOW);
    window_ns = real'(1 << LOCK_WINDOW) * REF_NS;
    write_register(ADDR_BAND, 16'(lock_band), taken);
    write_register(ADDR_COUNTER, 16'((TOLERANCE << 4) | LOCK_WINDOW), taken);
    repeat (20) @(posedge ref_clk);
    write_register(ADDR_CONTROL, 16'h0001, taken);
    check_lock_after(taken, $sformatf("(c) band %0d", lock_band));
    wait_lock(1'b0, $realtime + LOCK_WINDOWS * window_ns, seen);
    check(seen < 0, $sformatf("(c) band %0d: lock holds for %0d windows", lock_band, LOCK_WINDOWS));

    // (d) Band writes drop lock
    neighbour = -1;
    if (lock_band < 7 && reachable(lock_band + 1)) neighbour = lock_band + 1;
    else if (lock_band > 0 && reachable(lock_band - 1)) neighbour = lock_band - 1;
    if (neighbour < 0) begin
      check(0, $sformatf("(d) a band next to %0d reaches 1 GHz within %.1f to %.1f V",
                         lock_band, CONTROL_LOW_V, CONTROL_HIGH_V));
    end else begin
      write_register(ADDR_BAND, 16'(neighbour), taken);
      check(lock === 1'b0, $sformatf("(d) band %0d written: lock drops at once", neighbour));
      check_lock_after(taken, $sformatf("(d) band %0d", neighbour));
    end

    write_register(ADDR_CONTROL, 16'h0001, taken);
    check(lock === 1'b0, "(d) CONTROL written: lock drops at once");

    far_band = -1;
    for (int code = 0; code < 8; code++)
      if (far_band < 0 && out_of_reach(code)) far_band = code;
    if (far_band < 0) begin
      $display("testbench: every band reaches 1 GHz, so no band is tried out of reach");
    end else begin
      write_register(ADDR_BAND, 16'(far_band), taken);
      check(lock === 1'b0, $sformatf("(d) band %0d written: lock drops at once", far_band));
      rises = lock_rises;
      limit = taken + SETTLE_NS + 5 * window_ns;
      while ($realtime < limit) @(posedge ref_clk);
      read_register(ADDR_STATUS, data);
      check(lock_rises == rises && lock === 1'b0,
            $sformatf("(d) band %0d cannot reach 1 GHz: lock stays low for %.1f us (COUNT %0d, vctrl %.3f V)",
                      far_band, (SETTLE_NS + 5 * window_ns) / 1e3, data[12:0], vctrl));
    end

    $display("testbench: done at %.1f us with %0d failures", $realtime / 1e3, failures);
    $finish;
  end

endmodule
