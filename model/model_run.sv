// -----------------------------------------------------------------------------
// model_run.sv   Cold-start sweep and phase-step runs of the model
// -----------------------------------------------------------------------------

module model_run;

  timeunit 1s;
  timeprecision 1fs;

  import limtank_params::*;

  localparam real STEP         = 50e-12;
  localparam real RATIO        = 32.0;
  localparam real COUNT_WRAP   = 64.0;      // oscillator cycles of one fb_count period
  localparam real WINDOW_LOW   = 0.45;      // pump output window (V)
  localparam real WINDOW_HIGH  = 1.25;
  localparam real SPARE        = 20e6;      // least reach beyond the target (Hz)
  localparam real TIMEOUT      = 40e-6;     // from reset release, past a failed repeat
  localparam int  RESET_CYCLES = 4;

  // ===========================================================================
  // Model
  // ===========================================================================

  logic       ref_in, rst_n, spi_sclk, spi_csn, spi_mosi, spi_miso, lock, cal_fail;
  logic       bypass, manual_bias_en, manual_fast, manual_vco_en, manual_cp_en, manual_preset;
  logic [2:0] manual_band, manual_trim;
  logic       load, load_filter, load_running;
  real        load_vctrl, load_c1, load_count, shift;
  logic       bias_en, fast, vco_en, cp_en, preset, clk, ref_clk, fb, fb_count, outside;
  logic [2:0] band, trim;
  real        vctrl, vc1, vctrl_area, frequency;

  limtank_model #(.STEP(STEP)) model (.*);

  initial begin
    {ref_in, rst_n, spi_sclk, spi_mosi, load, load_filter, load_running} = '0;
    spi_csn = 1'b1;
    {bypass, manual_bias_en, manual_fast, manual_vco_en, manual_cp_en, manual_preset} = '0;
    {manual_band, manual_trim} = '0;
    load_vctrl = 0.0;
    load_c1    = 0.0;
    load_count = 0.0;
    shift      = 0.0;
  end

  // ===========================================================================
  // Reference source
  // ===========================================================================

  int unsigned reference_generation;

  // Edges from absolute times, so the period carries no rounding drift
  task automatic start_reference(real hertz, real first_rise);
    automatic int unsigned mine;

    reference_generation++;
    mine = reference_generation;
    fork
      for (longint k = 0; mine == reference_generation; k++) begin
        #(first_rise + k * 0.5 / hertz - $realtime);
        if (mine == reference_generation) ref_in = k % 2 == 0;
      end
    join_none
  endtask

  task automatic stop_reference();
    reference_generation++;
    ref_in = 1'b0;
  endtask

  task automatic pulse_load();
    load = 1'b1;
    #(1e-9);
    load = 1'b0;
  endtask

  // ===========================================================================
  // Cold start sweep
  // ===========================================================================

  real lock_at;
  always @(posedge lock) lock_at = $realtime;

  // Reach of a band beyond the target over the pump window (Hz), negative when short
  function automatic real reach(int code, real target);
    real top    = tuning(code, WINDOW_LOW) + shift - target;
    real bottom = target - tuning(code, WINDOW_HIGH) - shift;
    return top < bottom ? top : bottom;
  endfunction

  task automatic sweep();
    real    low, high, hertz, released, lock_time, spare, worst;
    int     count, phases, failures, cases;
    logic   locked, failed;

    if (!$value$plusargs("fref_low=%f", low) || !$value$plusargs("fref_high=%f", high) ||
        !$value$plusargs("count=%d", count) || !$value$plusargs("phases=%d", phases))
      $fatal(1, "sweep needs +fref_low, +fref_high, +count and +phases");
    if (count < 1 || phases < 1 || high < low)
      $fatal(1, "sweep needs count and phases of 1 or more and fref_high above fref_low");

    worst = 0.0;
    for (int i = 0; i < count; i++)
      for (int p = 0; p < phases; p++) begin
        hertz = count == 1 ? low : low + (high - low) * i / (count - 1);

        // Uncharged filter and references, logic in reset
        stop_reference();
        rst_n      = 1'b0;
        load_vctrl = 0.0;
        load_c1    = 0.0;
        load_count = p * COUNT_WRAP / phases;
        pulse_load();
        start_reference(hertz, $realtime + 1e-9);
        #(RESET_CYCLES / hertz);
        rst_n    = 1'b1;
        released = $realtime;
        lock_at  = -1.0;

        while (!lock && !cal_fail && $realtime - released < TIMEOUT) #(10e-9);

        locked    = lock && !cal_fail;
        failed    = cal_fail;
        lock_time = locked ? lock_at - released : 1.0 / 0.0;
        spare     = reach(int'(band), RATIO * hertz);
        if (lock_time > worst) worst = lock_time;
        cases++;
        if (!locked || spare < SPARE) failures++;
        $display("case fref=%.0f phase=%0d band=%0d lock=%0d cal_fail=%0d lock_time_us=%.3f reach_mhz=%.1f",
                 hertz, p, band, locked, failed, lock_time * 1e6, spare * 1e-6);
      end
    $display("sweep cases=%0d failures=%0d worst_lock_time_us=%.3f", cases, failures, worst * 1e6);
  endtask

  // ===========================================================================
  // Phase step with the logic bypassed
  // ===========================================================================

  real ref_edges [$];
  real fb_edges  [$];
  real ref_areas [$];
  bit  recording;

  always @(posedge ref_clk) if (recording) begin
    ref_edges.push_back($realtime);
    ref_areas.push_back(vctrl_area);
  end

  always @(posedge fb) if (recording) fb_edges.push_back($realtime);

  task automatic step();
    real   hertz, start_error, preset_vctrl, period, fb_period, first_fb, compared, aim;
    int    code, trim_code, cycles, file, nearest;
    string out_name;

    if (!$value$plusargs("fref=%f", hertz) || !$value$plusargs("band=%d", code) ||
        !$value$plusargs("trim=%d", trim_code) || !$value$plusargs("vctrl=%f", preset_vctrl) ||
        !$value$plusargs("start_error=%f", start_error) || !$value$plusargs("cycles=%d", cycles) ||
        !$value$plusargs("out=%s", out_name))
      $fatal(1, "step needs +fref, +band, +trim, +vctrl, +start_error, +cycles and +out");
    if (code < 0 || code > 7 || trim_code < 0 || trim_code > 7 || cycles < 2)
      $fatal(1, "step needs band and trim of 0 to 7 and 2 or more cycles");
    period = 1.0 / hertz;
    if (start_error <= -period / 2 || start_error >= period / 2)
      $fatal(1, "start_error must lie within half a reference period");

    // Settled bias, running oscillator, vctrl and C1 preset, pump off
    rst_n          = 1'b0;
    bypass         = 1'b1;
    manual_bias_en = 1'b1;
    manual_vco_en  = 1'b1;
    manual_band    = code[2:0];
    manual_trim    = trim_code[2:0];
    load_vctrl     = preset_vctrl;
    load_c1        = preset_vctrl;
    load_running   = 1'b1;
    pulse_load();

    // fb runs at a constant rate until the release, so its edges can be placed ahead
    @(posedge fb) first_fb = $realtime;
    @(posedge fb) fb_period = $realtime - first_fb;
    compared = $realtime + fb_period * $ceil(4.0 * period / fb_period);
    aim      = compared - start_error;

    // Reference with its compared edge at aim, pump released before the falling edge ahead of it
    recording = 1'b1;
    start_reference(hertz, aim - value("ref_delay_s") - 2.0 * period);
    #(aim - 0.75 * period - $realtime);
    manual_cp_en = 1'b1;

    while (ref_edges.size() < cycles + 3) @(posedge ref_clk);
    #(period);

    // One line a reference cycle from the compared edge on: error to the nearest fb edge, mean vctrl over the cycle before
    file = $fopen(out_name, "w");
    if (file == 0) $fatal(1, "%s can't be written", out_name);
    $fdisplay(file, "# ref_edge_s phase_error_s vctrl_v");
    for (int i = 2; i < cycles + 2; i++) begin
      nearest = 0;
      foreach (fb_edges[j])
        if ((fb_edges[j] - ref_edges[i]) ** 2 < (fb_edges[nearest] - ref_edges[i]) ** 2) nearest = j;
      $fdisplay(file, "%.15e %.6e %.6f", ref_edges[i], fb_edges[nearest] - ref_edges[i],
                (ref_areas[i] - ref_areas[i - 1]) / (ref_edges[i] - ref_edges[i - 1]));
    end
    $fclose(file);
    $display("step cycles=%0d out=%s", cycles, out_name);
  endtask

  // ===========================================================================
  // Run
  // ===========================================================================

  initial begin
    string mode;

    void'(value("vdd"));
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "run with +mode=sweep or +mode=step");
    #(1e-9);
    if (mode == "sweep")     sweep();
    else if (mode == "step") step();
    else                     $fatal(1, "unknown mode %s", mode);
    $finish;
  end

endmodule
