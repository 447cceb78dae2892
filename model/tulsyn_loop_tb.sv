// Loop model runs for the benches
`timescale 1ps/1fs

module tulsyn_loop_tb;

  logic ref_clk = 0;
  logic en = 1;
  logic test_en = 1;
  logic [2:0] band;
  real vtest;
  logic div_out;
  real vctrl, vco_hz;

  real ref_hz, ref_delay_s, stop_s, test_en_fall_s, step_s, shift_s, record_s, sample_s;
  real fstep_s, fstep_ppm;
  int band_code, edges_file, samples_file, sample_count;
  string edges_path, samples_path;

  tulsyn_loop dut (.*);

  function automatic real plusarg_real(input string name, input real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value)) return value;
    return fallback;
  endfunction

  // Hold $realtime in a variable before scaling it: Verilator drops the
  // fraction of a picosecond from $realtime * 1e-12.
  function automatic real now_s();
    real picoseconds = $realtime;
    return picoseconds * 1e-12;
  endfunction

  task automatic wait_until(input real time_s);
    if (time_s > now_s()) #((time_s - now_s()) * 1e12);
  endtask

  // Read the run's settings
  initial begin
    if (!$value$plusargs("band=%d", band_code)) $fatal(1, "loop bench: give +band=CODE");
    if (!$value$plusargs("edges=%s", edges_path)) $fatal(1, "loop bench: give +edges=PATH");
    if (band_code < 0 || band_code > 7) $fatal(1, "loop bench: +band=%0d is not a code from 0 to 7", band_code);
    band = band_code[2:0];
    ref_hz = plusarg_real("ref_hz", 25e6);
    vtest = plusarg_real("vtest", 0.9);
    ref_delay_s = plusarg_real("ref_delay_s", 2e-9);
    stop_s = plusarg_real("stop_s", 3.2e-6);
    test_en_fall_s = plusarg_real("test_en_fall_s", 30e-9);
    step_s = plusarg_real("step_s", -1.0);
    shift_s = plusarg_real("shift_s", 0.0);
    fstep_s = plusarg_real("fstep_s", -1.0);
    fstep_ppm = plusarg_real("fstep_ppm", 0.0);
    record_s = plusarg_real("record_s", -1.0);
    sample_s = plusarg_real("sample_s", 10e-12);
    sample_count = int'(plusarg_real("sample_count", 0));
    edges_file = $fopen(edges_path, "w");
    if (edges_file == 0) $fatal(1, "loop bench: cannot write %s", edges_path);
    if (record_s >= 0) begin
      if (sample_count < 16 || record_s + sample_count * sample_s > stop_s)
        $fatal(1, "loop bench: the record needs 16 samples or more before +stop_s");
      if (!$value$plusargs("samples=%s", samples_path)) $fatal(1, "loop bench: give +samples=PATH with +record_s");
      samples_file = $fopen(samples_path, "w");
      if (samples_file == 0) $fatal(1, "loop bench: cannot write %s", samples_path);
    end
  end

  // Reference, with an optional phase step and frequency step
  // From the first edge at or after +fstep_s, the period is 1 / (ref_hz (1 + fstep_ppm 1e-6)).
  initial begin
    real edge_s, half_s, period_s;
    int fstep_cycle;
    #0;
    fstep_cycle = -1;
    for (int cycle = 0; ; cycle++) begin
      edge_s = ref_delay_s + cycle / ref_hz;
      half_s = 0.5 / ref_hz;
      if (fstep_s >= 0 && fstep_cycle < 0 && edge_s >= fstep_s) fstep_cycle = cycle;
      if (fstep_cycle >= 0) begin
        period_s = 1.0 / (ref_hz * (1.0 + fstep_ppm * 1e-6));
        edge_s = ref_delay_s + fstep_cycle / ref_hz + (cycle - fstep_cycle) * period_s;
        half_s = 0.5 * period_s;
      end
      if (step_s >= 0 && edge_s >= step_s) edge_s += shift_s;
      wait_until(edge_s);
      ref_clk = 1;
      $fwrite(edges_file, "ref %.15e %.9e\n", now_s(), vctrl);
      wait_until(edge_s + half_s);
      ref_clk = 0;
    end
  end

  // Test mode ends
  initial begin
    #0;
    wait_until(test_en_fall_s);
    test_en = 0;
  end

  always @(posedge dut.dividers_run) $fwrite(edges_file, "release %.15e\n", now_s());

  always @(posedge div_out) $fwrite(edges_file, "div %.15e\n", now_s());

  // Phase and control voltage on a fixed grid
  initial begin
    #0;
    if (record_s >= 0) begin
      for (int index = 0; index < sample_count; index++) begin
        wait_until(record_s + index * sample_s);
        dut.advance();
        $fwrite(samples_file, "%.15e %.15e %.12e %.12e\n", now_s(), dut.cycles, dut.x[3], dut.x[2]);
      end
    end
  end

  initial begin
    #0;
    wait_until(stop_s);
    $fwrite(edges_file, "end %.15e\n", now_s());
    $fclose(edges_file);
    if (record_s >= 0) $fclose(samples_file);
    $finish;
  end

endmodule
